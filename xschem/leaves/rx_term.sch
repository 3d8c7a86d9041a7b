v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=rxp}
C {iopin.sym} 0 -100 0 1 {name=p2 lab=rxn}
C {iopin.sym} 0 0 0 1 {name=p3 lab=vss}
C {res.sym} 200 -200 0 0 {name=R1 value="\{50*res_scale\}" m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=rxp}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=ct}
T {termination 50 ohm a side} 160 -260 0 0 0.2 0.2 {}
C {res.sym} 300 -200 0 0 {name=R2 value="\{50*res_scale\}" m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l3 lab=rxn}
C {lab_pin.sym} 300 -170 0 0 {name=l4 lab=ct}
C {capa.sym} 400 -200 0 0 {name=C1 value="\{2p*cap_scale\}" m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l5 lab=ct}
C {lab_pin.sym} 400 -170 0 0 {name=l6 lab=vss}
T {centre-tap decap, 2 pF keeps the common-mode impedance low to 1 GHz} 360 -260 0 0 0.2 0.2 {}
C {capa.sym} 200 -40 0 0 {name=C2 value="\{150f*cap_scale\}" m=1}
C {lab_pin.sym} 200 -70 0 0 {name=l7 lab=rxp}
C {lab_pin.sym} 200 -10 0 0 {name=l8 lab=vss}
C {capa.sym} 300 -40 0 0 {name=C3 value="\{150f*cap_scale\}" m=1}
C {lab_pin.sym} 300 -70 0 0 {name=l9 lab=rxn}
C {lab_pin.sym} 300 -10 0 0 {name=l10 lab=vss}
T {pad and ESD, 150 fF a side} 160 -100 0 0 0.2 0.2 {}
C {capa.sym} 400 -40 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 -70 0 0 {name=l11 lab=ct}
C {lab_pin.sym} 400 -10 0 0 {name=l12 lab=vss}
T {wire} 380 -100 0 0 0.2 0.2 {}
