v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=cinp}
C {iopin.sym} 0 -360 0 1 {name=p2 lab=cinn}
C {iopin.sym} 0 -320 0 1 {name=p3 lab=hpp}
C {iopin.sym} 0 -280 0 1 {name=p4 lab=hpn}
C {iopin.sym} 0 -240 0 1 {name=p5 lab=vcm}
C {iopin.sym} 0 -200 0 1 {name=p6 lab=pole0}
C {iopin.sym} 0 -160 0 1 {name=p7 lab=pole1}
C {iopin.sym} 0 -120 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 -80 0 1 {name=p9 lab=vss}
T {series C} 180 -480 0 0 0.3 0.3 {}
C {capa.sym} 200 -400 0 0 {name=C1 value="\{20f*cap_scale\}" m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l1 lab=cinp}
C {lab_pin.sym} 200 -370 0 0 {name=l2 lab=hpp}
C {capa.sym} 300 -400 0 0 {name=C2 value="\{20f*cap_scale\}" m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=cinn}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=hpn}
T {20 fF, 9.5 x the 2.1 fF of the summer's high-pass gates} 180 -450 0 0 0.2 0.2 {}
T {base leg, 1.5 GHz} 430 -480 0 0 0.3 0.3 {}
C {res.sym} 450 -400 0 0 {name=R1 value="\{4.35k*res_scale\}" m=1}
C {lab_pin.sym} 450 -430 0 0 {name=l5 lab=hpp}
C {lab_pin.sym} 450 -370 0 0 {name=l6 lab=vcm}
C {res.sym} 550 -400 0 0 {name=R2 value="\{4.35k*res_scale\}" m=1}
C {lab_pin.sym} 550 -430 0 0 {name=l7 lab=hpn}
C {lab_pin.sym} 550 -370 0 0 {name=l8 lab=vcm}
T {4.35 k on about 24 fF} 430 -450 0 0 0.2 0.2 {}
T {leg 1 on pole0} 180 -280 0 0 0.3 0.3 {}
C {res.sym} 200 -200 0 0 {name=R3 value="\{5.7k*res_scale\}" m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l9 lab=hpp}
C {lab_pin.sym} 200 -170 0 0 {name=l10 lab=leg1p}
C {res.sym} 300 -200 0 0 {name=R4 value="\{5.7k*res_scale\}" m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l11 lab=hpn}
C {lab_pin.sym} 300 -170 0 0 {name=l12 lab=leg1n}
T {5.7 k, takes the pole to 2.5 GHz} 180 -250 0 0 0.2 0.2 {}
C {pfet.sym} 200 -80 0 0 {name=N1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 220 -110 0 0 {name=l13 lab=leg1p}
C {lab_pin.sym} 180 -80 0 0 {name=l14 lab=pole0b}
C {lab_pin.sym} 220 -50 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 220 -80 0 0 {name=l16 lab=vdd}
C {pfet.sym} 300 -80 0 0 {name=N2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 320 -110 0 0 {name=l17 lab=leg1n}
C {lab_pin.sym} 280 -80 0 0 {name=l18 lab=pole0b}
C {lab_pin.sym} 320 -50 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 320 -80 0 0 {name=l20 lab=vdd}
T {32 fins, 260 ohm at 0.6 V: small beside the leg} 180 -20 0 0 0.2 0.2 {}
T {leg 2 on pole1} 480 -280 0 0 0.3 0.3 {}
C {res.sym} 500 -200 0 0 {name=R5 value="\{2.45k*res_scale\}" m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l21 lab=hpp}
C {lab_pin.sym} 500 -170 0 0 {name=l22 lab=leg2p}
C {res.sym} 600 -200 0 0 {name=R6 value="\{2.45k*res_scale\}" m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l23 lab=hpn}
C {lab_pin.sym} 600 -170 0 0 {name=l24 lab=leg2n}
T {2.45 k, takes the pole to 4 GHz} 480 -250 0 0 0.2 0.2 {}
C {pfet.sym} 500 -80 0 0 {name=N3 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 520 -110 0 0 {name=l25 lab=leg2p}
C {lab_pin.sym} 480 -80 0 0 {name=l26 lab=pole1b}
C {lab_pin.sym} 520 -50 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 520 -80 0 0 {name=l28 lab=vdd}
C {pfet.sym} 600 -80 0 0 {name=N4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 -110 0 0 {name=l29 lab=leg2n}
C {lab_pin.sym} 580 -80 0 0 {name=l30 lab=pole1b}
C {lab_pin.sym} 620 -50 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 620 -80 0 0 {name=l32 lab=vdd}
T {as leg 1} 480 -20 0 0 0.2 0.2 {}
T {leg 3 on pole0 and pole1} 780 -280 0 0 0.3 0.3 {}
C {res.sym} 800 -200 0 0 {name=R7 value="\{8.6k*res_scale\}" m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l33 lab=hpp}
C {lab_pin.sym} 800 -170 0 0 {name=l34 lab=leg3p}
C {res.sym} 900 -200 0 0 {name=R8 value="\{8.6k*res_scale\}" m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l35 lab=hpn}
C {lab_pin.sym} 900 -170 0 0 {name=l36 lab=leg3n}
T {8.6 k, with legs 1 and 2 takes the pole to 6 GHz} 780 -250 0 0 0.2 0.2 {}
C {pfet.sym} 800 -80 0 0 {name=N5 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 820 -110 0 0 {name=l37 lab=leg3p}
C {lab_pin.sym} 780 -80 0 0 {name=l38 lab=pole0b}
C {lab_pin.sym} 820 -50 0 0 {name=l39 lab=leg3p_mid}
C {lab_pin.sym} 820 -80 0 0 {name=l40 lab=vdd}
C {pfet.sym} 800 20 0 0 {name=N6 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 820 -10 0 0 {name=l41 lab=leg3p_mid}
C {lab_pin.sym} 780 20 0 0 {name=l42 lab=pole1b}
C {lab_pin.sym} 820 50 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 820 20 0 0 {name=l44 lab=vdd}
C {pfet.sym} 900 -80 0 0 {name=N7 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 -110 0 0 {name=l45 lab=leg3n}
C {lab_pin.sym} 880 -80 0 0 {name=l46 lab=pole0b}
C {lab_pin.sym} 920 -50 0 0 {name=l47 lab=leg3n_mid}
C {lab_pin.sym} 920 -80 0 0 {name=l48 lab=vdd}
C {pfet.sym} 900 20 0 0 {name=N8 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 -10 0 0 {name=l49 lab=leg3n_mid}
C {lab_pin.sym} 880 20 0 0 {name=l50 lab=pole1b}
C {lab_pin.sym} 920 50 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 920 20 0 0 {name=l52 lab=vdd}
T {two in series make the AND of both bits} 780 80 0 0 0.2 0.2 {}
T {code complements} 180 120 0 0 0.3 0.3 {}
C {pfet.sym} 200 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l53 lab=pole0b}
C {lab_pin.sym} 180 200 0 0 {name=l54 lab=pole0}
C {lab_pin.sym} 220 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 300 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l57 lab=pole0b}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=pole0}
C {lab_pin.sym} 320 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l60 lab=vss}
C {pfet.sym} 400 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l61 lab=pole1b}
C {lab_pin.sym} 380 200 0 0 {name=l62 lab=pole1}
C {lab_pin.sym} 420 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l64 lab=vdd}
C {nfet.sym} 500 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 170 0 0 {name=l65 lab=pole1b}
C {lab_pin.sym} 480 200 0 0 {name=l66 lab=pole1}
C {lab_pin.sym} 520 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l68 lab=vss}
T {static, minimum size} 180 150 0 0 0.2 0.2 {}
T {wire} 580 120 0 0 0.3 0.3 {}
C {capa.sym} 600 200 0 0 {name=C3 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l69 lab=leg1p}
C {lab_pin.sym} 600 230 0 0 {name=l70 lab=vss}
C {capa.sym} 660 200 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 660 170 0 0 {name=l71 lab=leg1n}
C {lab_pin.sym} 660 230 0 0 {name=l72 lab=vss}
C {capa.sym} 720 200 0 0 {name=C5 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 720 170 0 0 {name=l73 lab=leg2p}
C {lab_pin.sym} 720 230 0 0 {name=l74 lab=vss}
C {capa.sym} 780 200 0 0 {name=C6 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 780 170 0 0 {name=l75 lab=leg2n}
C {lab_pin.sym} 780 230 0 0 {name=l76 lab=vss}
C {capa.sym} 840 200 0 0 {name=C7 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 840 170 0 0 {name=l77 lab=leg3p}
C {lab_pin.sym} 840 230 0 0 {name=l78 lab=vss}
C {capa.sym} 900 200 0 0 {name=C8 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 900 170 0 0 {name=l79 lab=leg3n}
C {lab_pin.sym} 900 230 0 0 {name=l80 lab=vss}
C {capa.sym} 960 200 0 0 {name=C9 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 960 170 0 0 {name=l81 lab=leg3p_mid}
C {lab_pin.sym} 960 230 0 0 {name=l82 lab=vss}
C {capa.sym} 1020 200 0 0 {name=C10 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l83 lab=leg3n_mid}
C {lab_pin.sym} 1020 230 0 0 {name=l84 lab=vss}
C {capa.sym} 1080 200 0 0 {name=C11 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1080 170 0 0 {name=l85 lab=pole0b}
C {lab_pin.sym} 1080 230 0 0 {name=l86 lab=vss}
C {capa.sym} 1140 200 0 0 {name=C12 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1140 170 0 0 {name=l87 lab=pole1b}
C {lab_pin.sym} 1140 230 0 0 {name=l88 lab=vss}
