v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 1 {name=p1 lab=inp}
C {iopin.sym} -400 -760 0 1 {name=p2 lab=inn}
C {iopin.sym} -400 -720 0 1 {name=p3 lab=outp}
C {iopin.sym} -400 -680 0 1 {name=p4 lab=outn}
C {iopin.sym} -400 -640 0 1 {name=p5 lab=fbp}
C {iopin.sym} -400 -600 0 1 {name=p6 lab=fbn}
C {iopin.sym} -400 -560 0 1 {name=p7 lab=tap0}
C {iopin.sym} -400 -520 0 1 {name=p8 lab=tap1}
C {iopin.sym} -400 -480 0 1 {name=p9 lab=tap2}
C {iopin.sym} -400 -440 0 1 {name=p10 lab=tap3}
C {iopin.sym} -400 -400 0 1 {name=p11 lab=tap4}
C {iopin.sym} -400 -360 0 1 {name=p12 lab=tap5}
C {iopin.sym} -400 -320 0 1 {name=p13 lab=vbn}
C {iopin.sym} -400 -280 0 1 {name=p14 lab=vdd}
C {iopin.sym} -400 -240 0 1 {name=p15 lab=vss}

C {res.sym} 0 -600 0 0 {name=R1 value="\{380*res_scale\}" m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=outp}
C {res.sym} 300 -600 0 0 {name=R2 value="\{380*res_scale\}" m=1}
C {lab_pin.sym} 300 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -570 0 0 {name=l4 lab=outn}
T {loads 380 ohm: 10 uA tap unit gives a 3.3 mV LSB; all tails at the largest code keep the CM drop under 0.2 V at ss} -40 -700 0 0 0.2 0.2 {}

C {nfet.sym} 0 -400 0 0 {name=N1 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
C {nfet.sym} 300 -400 0 0 {name=N2 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vss}
T {main pair 96 fins: 3.4 uA a fin for gm/Id near 16, needed for gain 2 with only 0.25 V of full scale} -40 -480 0 0 0.2 0.2 {}

C {res.sym} 150 -300 0 0 {name=R3 value="\{20*res_scale\}" m=1}
C {lab_pin.sym} 150 -330 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 150 -270 0 0 {name=l14 lab=sn}
T {light degeneration, gain 1.9 at tt} 180 -310 0 0 0.2 0.2 {}

C {nfet.sym} 0 -200 0 0 {name=N3 model=nmos_lvt l=20n nfin=68}
C {lab_pin.sym} 20 -230 0 0 {name=l15 lab=sp}
C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 20 -170 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l18 lab=vss}
C {nfet.sym} 300 -200 0 0 {name=N4 model=nmos_lvt l=20n nfin=68}
C {lab_pin.sym} 320 -230 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 280 -200 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 320 -170 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l22 lab=vss}
T {main tails 68 fins each, 0.65 mA in all} -40 -130 0 0 0.2 0.2 {}

C {nfet.sym} 600 -400 0 0 {name=N5 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 620 -430 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 580 -400 0 0 {name=l24 lab=fbp}
C {lab_pin.sym} 620 -370 0 0 {name=l25 lab=ta}
C {lab_pin.sym} 620 -400 0 0 {name=l26 lab=vss}
C {nfet.sym} 800 -400 0 0 {name=N6 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 820 -430 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 780 -400 0 0 {name=l28 lab=fbn}
C {lab_pin.sym} 820 -370 0 0 {name=l29 lab=ta}
C {lab_pin.sym} 820 -400 0 0 {name=l30 lab=vss}
T {sign 0 tap pair, 24 fins: fbp high pulls outp down; 1 fF on each fb pin} 560 -480 0 0 0.2 0.2 {}

C {nfet.sym} 1000 -400 0 0 {name=N7 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1020 -430 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 980 -400 0 0 {name=l32 lab=fbp}
C {lab_pin.sym} 1020 -370 0 0 {name=l33 lab=tb}
C {lab_pin.sym} 1020 -400 0 0 {name=l34 lab=vss}
C {nfet.sym} 1200 -400 0 0 {name=N8 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1220 -430 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1180 -400 0 0 {name=l36 lab=fbn}
C {lab_pin.sym} 1220 -370 0 0 {name=l37 lab=tb}
C {lab_pin.sym} 1220 -400 0 0 {name=l38 lab=vss}
T {sign 1 tap pair, cross-wired so fb edge feedthrough is common mode} 960 -480 0 0 0.2 0.2 {}

C {nfet.sym} 700 -200 0 0 {name=N9 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 720 -230 0 0 {name=l39 lab=ta}
C {lab_pin.sym} 680 -200 0 0 {name=l40 lab=tap5b}
C {lab_pin.sym} 720 -170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 720 -200 0 0 {name=l42 lab=vss}
C {nfet.sym} 1100 -200 0 0 {name=N10 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1120 -230 0 0 {name=l43 lab=tb}
C {lab_pin.sym} 1080 -200 0 0 {name=l44 lab=tap5}
C {lab_pin.sym} 1120 -170 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1120 -200 0 0 {name=l46 lab=vss}
T {sign switches 48 fins, about 50 mV drop at 0.3 mA} 660 -130 0 0 0.2 0.2 {}

C {pfet.sym} 1400 -400 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -430 0 0 {name=l47 lab=tap5b}
C {lab_pin.sym} 1380 -400 0 0 {name=l48 lab=tap5}
C {lab_pin.sym} 1420 -370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l50 lab=vdd}
C {nfet.sym} 1400 -200 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -230 0 0 {name=l51 lab=tap5b}
C {lab_pin.sym} 1380 -200 0 0 {name=l52 lab=tap5}
C {lab_pin.sym} 1420 -170 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1420 -200 0 0 {name=l54 lab=vss}
T {sign inverter, static, 2 fins} 1360 -480 0 0 0.2 0.2 {}

C {nfet.sym} 600 0 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l56 lab=tap0}
C {lab_pin.sym} 620 30 0 0 {name=l57 lab=d0}
C {lab_pin.sym} 620 0 0 0 {name=l58 lab=vss}
C {nfet.sym} 800 0 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l60 lab=tap1}
C {lab_pin.sym} 820 30 0 0 {name=l61 lab=d1}
C {lab_pin.sym} 820 0 0 0 {name=l62 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=N15 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l64 lab=tap2}
C {lab_pin.sym} 1020 30 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 1020 0 0 0 {name=l66 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N16 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 -30 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l68 lab=tap3}
C {lab_pin.sym} 1220 30 0 0 {name=l69 lab=d3}
C {lab_pin.sym} 1220 0 0 0 {name=l70 lab=vss}
C {nfet.sym} 1400 0 0 0 {name=N17 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1420 -30 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l72 lab=tap4}
C {lab_pin.sym} 1420 30 0 0 {name=l73 lab=d4}
C {lab_pin.sym} 1420 0 0 0 {name=l74 lab=vss}
T {code switches scaled with their sources, so every source sees the same drain voltage} 560 -70 0 0 0.2 0.2 {}

C {nfet.sym} 600 200 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l75 lab=d0}
C {lab_pin.sym} 580 200 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 620 230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l78 lab=vss}
C {nfet.sym} 800 200 0 0 {name=N19 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 170 0 0 {name=l79 lab=d1}
C {lab_pin.sym} 780 200 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 820 230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l82 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 170 0 0 {name=l83 lab=d2}
C {lab_pin.sym} 980 200 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 1020 230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l86 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=N21 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 170 0 0 {name=l87 lab=d3}
C {lab_pin.sym} 1180 200 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1220 230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l90 lab=vss}
C {nfet.sym} 1400 200 0 0 {name=N22 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1420 170 0 0 {name=l91 lab=d4}
C {lab_pin.sym} 1380 200 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 1420 230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l94 lab=vss}
T {binary tap sources, unit 2 fins (10 uA) from vbn} 560 270 0 0 0.2 0.2 {}

C {capa.sym} 0 400 0 0 {name=C1 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 0 430 0 0 {name=l96 lab=vss}
C {capa.sym} 100 400 0 0 {name=C2 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 100 370 0 0 {name=l97 lab=sn}
C {lab_pin.sym} 100 430 0 0 {name=l98 lab=vss}
C {capa.sym} 200 400 0 0 {name=C3 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 370 0 0 {name=l99 lab=ta}
C {lab_pin.sym} 200 430 0 0 {name=l100 lab=vss}
C {capa.sym} 300 400 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 300 370 0 0 {name=l101 lab=tb}
C {lab_pin.sym} 300 430 0 0 {name=l102 lab=vss}
C {capa.sym} 400 400 0 0 {name=C5 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 370 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 400 430 0 0 {name=l104 lab=vss}
C {capa.sym} 500 400 0 0 {name=C6 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 500 370 0 0 {name=l105 lab=tap5b}
C {lab_pin.sym} 500 430 0 0 {name=l106 lab=vss}
C {capa.sym} 600 400 0 0 {name=C7 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l107 lab=d0}
C {lab_pin.sym} 600 430 0 0 {name=l108 lab=vss}
C {capa.sym} 700 400 0 0 {name=C8 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 700 370 0 0 {name=l109 lab=d1}
C {lab_pin.sym} 700 430 0 0 {name=l110 lab=vss}
C {capa.sym} 800 400 0 0 {name=C9 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 370 0 0 {name=l111 lab=d2}
C {lab_pin.sym} 800 430 0 0 {name=l112 lab=vss}
C {capa.sym} 900 400 0 0 {name=C10 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 900 370 0 0 {name=l113 lab=d3}
C {lab_pin.sym} 900 430 0 0 {name=l114 lab=vss}
C {capa.sym} 1000 400 0 0 {name=C11 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l115 lab=d4}
C {lab_pin.sym} 1000 430 0 0 {name=l116 lab=vss}
T {wire load on every local net} -40 470 0 0 0.2 0.2 {}
