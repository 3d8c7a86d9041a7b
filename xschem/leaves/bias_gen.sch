v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=iref}
C {iopin.sym} 0 -360 0 1 {name=p2 lab=vbn}
C {iopin.sym} 0 -320 0 1 {name=p3 lab=vcm_in}
C {iopin.sym} 0 -280 0 1 {name=p4 lab=vcm_sum}
C {iopin.sym} 0 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 -200 0 1 {name=p6 lab=vss}
T {reference diode} 180 -480 0 0 0.3 0.3 {}
C {nfet.sym} 200 -380 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -410 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 -380 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 -350 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 -380 0 0 {name=l4 lab=vss}
T {4 fins for 5 uA a fin at 20 uA} 180 -450 0 0 0.2 0.2 {}
C {res.sym} 400 -380 0 0 {name=R1 value="\{20k*res_scale\}" m=1}
C {lab_pin.sym} 400 -410 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 400 -350 0 0 {name=l6 lab=vbn}
C {capa.sym} 500 -380 0 0 {name=C1 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 500 -410 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 500 -350 0 0 {name=l8 lab=vss}
T {20 k and 1 pF filter vbn at 8 MHz and carry no DC} 380 -450 0 0 0.2 0.2 {}
T {vcm_in: 10 uA through 14 k} 180 -280 0 0 0.3 0.3 {}
C {res.sym} 200 -180 0 0 {name=R2 value="\{14k*res_scale\}" m=1}
C {lab_pin.sym} 200 -210 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 200 -150 0 0 {name=l10 lab=vcm_in}
T {14 k drops 0.15 V at the mirror's 10.7 uA} 180 -250 0 0 0.2 0.2 {}
C {nfet.sym} 300 -80 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -110 0 0 {name=l11 lab=vcm_in}
C {lab_pin.sym} 280 -80 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 320 -50 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 -80 0 0 {name=l14 lab=vss}
T {2 fins, 10 uA} 340 -60 0 0 0.2 0.2 {}
C {capa.sym} 450 -180 0 0 {name=C2 value="\{2p*cap_scale\}" m=1}
C {lab_pin.sym} 450 -210 0 0 {name=l15 lab=vcm_in}
C {lab_pin.sym} 450 -150 0 0 {name=l16 lab=vss}
T {decap} 430 -250 0 0 0.2 0.2 {}
T {vcm_sum: half of ctle_buffer at 1/10} 680 -280 0 0 0.3 0.3 {}
C {res.sym} 700 -180 0 0 {name=R3 value="\{10k*res_scale\}" m=1}
C {lab_pin.sym} 700 -210 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 700 -150 0 0 {name=l18 lab=vcm_sum}
T {10 x the 1 k load} 680 -250 0 0 0.2 0.2 {}
C {nfet.sym} 800 -80 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -110 0 0 {name=l19 lab=vcm_sum}
C {lab_pin.sym} 780 -80 0 0 {name=l20 lab=vcm_in}
C {lab_pin.sym} 820 -50 0 0 {name=l21 lab=replica_tail}
C {lab_pin.sym} 820 -80 0 0 {name=l22 lab=vss}
T {1/10 of the 20-fin input device, gate at the buffer's input common mode} 840 -60 0 0 0.2 0.2 {}
C {nfet.sym} 800 40 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 10 0 0 {name=l23 lab=replica_tail}
C {lab_pin.sym} 780 40 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 820 70 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 40 0 0 {name=l26 lab=vss}
T {1/10 of the 20-fin tail, same drain voltage} 840 60 0 0 0.2 0.2 {}
C {capa.sym} 950 -180 0 0 {name=C3 value="\{2p*cap_scale\}" m=1}
C {lab_pin.sym} 950 -210 0 0 {name=l27 lab=vcm_sum}
C {lab_pin.sym} 950 -150 0 0 {name=l28 lab=vss}
T {decap, also returns the high-pass legs' common-mode current} 930 -250 0 0 0.2 0.2 {}
T {wire} 180 100 0 0 0.3 0.3 {}
C {capa.sym} 200 180 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 150 0 0 {name=l29 lab=replica_tail}
C {lab_pin.sym} 200 210 0 0 {name=l30 lab=vss}
