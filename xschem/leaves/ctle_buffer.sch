v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=cinp}
C {iopin.sym} 0 -360 0 1 {name=p2 lab=cinn}
C {iopin.sym} 0 -320 0 1 {name=p3 lab=bfp}
C {iopin.sym} 0 -280 0 1 {name=p4 lab=bfn}
C {iopin.sym} 0 -240 0 1 {name=p5 lab=vbn}
C {iopin.sym} 0 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 -160 0 1 {name=p7 lab=vss}
T {loads} 180 -480 0 0 0.3 0.3 {}
C {res.sym} 200 -400 0 0 {name=R1 value="\{1k*res_scale\}" m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -370 0 0 {name=l2 lab=bfp}
C {res.sym} 300 -400 0 0 {name=R2 value="\{1k*res_scale\}" m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=bfn}
T {1 k at 100 uA a side drops 0.10 V} 180 -450 0 0 0.2 0.2 {}
C {capa.sym} 450 -400 0 0 {name=C1 value="\{6.5f*cap_scale\}" m=1}
C {lab_pin.sym} 450 -430 0 0 {name=l5 lab=bfp}
C {lab_pin.sym} 450 -370 0 0 {name=l6 lab=vss}
C {capa.sym} 550 -400 0 0 {name=C2 value="\{6.5f*cap_scale\}" m=1}
C {lab_pin.sym} 550 -430 0 0 {name=l7 lab=bfn}
C {lab_pin.sym} 550 -370 0 0 {name=l8 lab=vss}
T {6.5 fF sets 16 GHz and 9 ps, the middle of the high-pass path's delay over the pole codes} 430 -450 0 0 0.2 0.2 {}
T {degenerated pair} 180 -280 0 0 0.3 0.3 {}
C {nfet.sym} 200 -200 0 0 {name=N1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=bfn}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=cinp}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=sourcep}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vss}
C {nfet.sym} 400 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=bfp}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=cinn}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=sourcen}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
T {20 fins at 5 uA a fin, low Vgs for headroom at a 0.5 V input} 180 -250 0 0 0.2 0.2 {}
C {res.sym} 600 -200 0 0 {name=R3 value="\{570*res_scale\}" m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l17 lab=sourcep}
C {lab_pin.sym} 600 -170 0 0 {name=l18 lab=sourcen}
T {570 ohm brings the gain from 3 dB to 0 dB} 580 -250 0 0 0.2 0.2 {}
T {tails} 180 -80 0 0 0.3 0.3 {}
C {nfet.sym} 200 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 220 -30 0 0 {name=l19 lab=sourcep}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=vss}
C {nfet.sym} 400 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=sourcen}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=vss}
T {20 fins on vbn, 100 uA each} 180 -50 0 0 0.2 0.2 {}
T {wire} 580 -80 0 0 0.3 0.3 {}
C {capa.sym} 600 0 0 0 {name=C3 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l27 lab=sourcep}
C {lab_pin.sym} 600 30 0 0 {name=l28 lab=vss}
C {capa.sym} 700 0 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=sourcen}
C {lab_pin.sym} 700 30 0 0 {name=l30 lab=vss}
