v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 1 {name=p1 lab=xp}
C {iopin.sym} -400 -750 0 1 {name=p2 lab=xn}
C {iopin.sym} -400 -700 0 1 {name=p3 lab=trim0}
C {iopin.sym} -400 -650 0 1 {name=p4 lab=trim1}
C {iopin.sym} -400 -600 0 1 {name=p5 lab=trim2}
C {iopin.sym} -400 -550 0 1 {name=p6 lab=trim3}
C {iopin.sym} -400 -500 0 1 {name=p7 lab=trim4}
C {iopin.sym} -400 -450 0 1 {name=p8 lab=trim5}
C {iopin.sym} -400 -400 0 1 {name=p9 lab=vbn}
C {iopin.sym} -400 -350 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 -300 0 1 {name=p11 lab=vss}
T {Both sides carry the same switches and cascode, so a code never unbalances the load on xp and xn.
Sign 0 steers the current into xn and raises the threshold.} -400 -1000 0 0 0.2 0.2 {}
T {sign inverter} 160 -890 0 0 0.2 0.2 {}
C {pfet.sym} 200 -800 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -830 0 0 {name=l1 lab=sign_b}
C {lab_pin.sym} 180 -800 0 0 {name=l2 lab=trim5}
C {lab_pin.sym} 220 -770 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -800 0 0 {name=l4 lab=vdd}
T {static logic, minimum} 230 -760 0 0 0.15 0.15 {}
C {nfet.sym} 200 -650 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -680 0 0 {name=l5 lab=sign_b}
C {lab_pin.sym} 180 -650 0 0 {name=l6 lab=trim5}
C {lab_pin.sym} 220 -620 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -650 0 0 {name=l8 lab=vss}
T {as N1} 230 -610 0 0 0.15 0.15 {}
T {bias steering} 460 -890 0 0 0.2 0.2 {}
C {nfet.sym} 500 -800 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -830 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 480 -800 0 0 {name=l10 lab=trim5}
C {lab_pin.sym} 520 -770 0 0 {name=l11 lab=bias_p}
C {lab_pin.sym} 520 -800 0 0 {name=l12 lab=vss}
T {passes vbn, carries no DC} 530 -760 0 0 0.15 0.15 {}
C {nfet.sym} 500 -650 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -680 0 0 {name=l13 lab=bias_p}
C {lab_pin.sym} 480 -650 0 0 {name=l14 lab=sign_b}
C {lab_pin.sym} 520 -620 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -650 0 0 {name=l16 lab=vss}
T {grounds the idle side, no DC} 530 -610 0 0 0.15 0.15 {}
C {nfet.sym} 800 -800 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -830 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 780 -800 0 0 {name=l18 lab=sign_b}
C {lab_pin.sym} 820 -770 0 0 {name=l19 lab=bias_n}
C {lab_pin.sym} 820 -800 0 0 {name=l20 lab=vss}
T {as N3} 830 -760 0 0 0.15 0.15 {}
C {nfet.sym} 800 -650 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -680 0 0 {name=l21 lab=bias_n}
C {lab_pin.sym} 780 -650 0 0 {name=l22 lab=trim5}
C {lab_pin.sym} 820 -620 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -650 0 0 {name=l24 lab=vss}
T {as N4} 830 -610 0 0 0.15 0.15 {}
T {The cascode sources swing each cycle and kick the unit gates. The decaps hold
the kick to a few mV, which keeps the top codes in step.} 1060 -900 0 0 0.15 0.15 {}
C {capa.sym} 1100 -750 0 0 {name=C1 value="\{20f*cap_scale\}" m=1}
C {lab_pin.sym} 1100 -780 0 0 {name=l25 lab=bias_p}
C {lab_pin.sym} 1100 -720 0 0 {name=l26 lab=vss}
C {capa.sym} 1300 -750 0 0 {name=C2 value="\{20f*cap_scale\}" m=1}
C {lab_pin.sym} 1300 -780 0 0 {name=l27 lab=bias_n}
C {lab_pin.sym} 1300 -720 0 0 {name=l28 lab=vss}
T {cascodes} 1560 -890 0 0 0.2 0.2 {}
C {nfet.sym} 1600 -800 0 0 {name=N7 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 -830 0 0 {name=l29 lab=xp}
C {lab_pin.sym} 1580 -800 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1620 -770 0 0 {name=l31 lab=casc_p}
C {lab_pin.sym} 1620 -800 0 0 {name=l32 lab=vss}
T {62 uA at full code; only its drain loads xp} 1630 -760 0 0 0.15 0.15 {}
C {nfet.sym} 1900 -800 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1920 -830 0 0 {name=l33 lab=xn}
C {lab_pin.sym} 1880 -800 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1920 -770 0 0 {name=l35 lab=casc_n}
C {lab_pin.sym} 1920 -800 0 0 {name=l36 lab=vss}
T {as N7} 1930 -760 0 0 0.15 0.15 {}
T {Two units always flow on each side. Without them the idle cascode source floats
higher than the working one and the first step comes out 1.7 times too large.} 1560 -700 0 0 0.15 0.15 {}
C {nfet.sym} 1600 -600 0 0 {name=N9[4:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 -630 0 0 {name=l37 lab=casc_p,bleed_p1,bleed_p2,bleed_p3,bleed_p4}
C {lab_pin.sym} 1580 -600 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1620 -570 0 0 {name=l39 lab=bleed_p1,bleed_p2,bleed_p3,bleed_p4,vss}
C {lab_pin.sym} 1620 -600 0 0 {name=l40 lab=vss}
T {bleed, two units of five in series} 1630 -560 0 0 0.15 0.15 {}
C {nfet.sym} 1900 -600 0 0 {name=N10[4:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1920 -630 0 0 {name=l41 lab=casc_n,bleed_n1,bleed_n2,bleed_n3,bleed_n4}
C {lab_pin.sym} 1880 -600 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1920 -570 0 0 {name=l43 lab=bleed_n1,bleed_n2,bleed_n3,bleed_n4,vss}
C {lab_pin.sym} 1920 -600 0 0 {name=l44 lab=vss}
T {as N9} 1930 -560 0 0 0.15 0.15 {}
T {Unit: 2 fins, five in series at vbn, about 2 uA. Five in series keeps each fin near
the vbn current density with a unit well under 5 uA.} 160 -500 0 0 0.15 0.15 {}
T {xp side, bit k: switch, then 2^(k+1) fins five high} 160 -450 0 0 0.2 0.2 {}
C {nfet.sym} 200 -400 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -430 0 0 {name=l45 lab=casc_p}
C {lab_pin.sym} 180 -400 0 0 {name=l46 lab=trim0}
C {lab_pin.sym} 220 -370 0 0 {name=l47 lab=p0_0}
C {lab_pin.sym} 220 -400 0 0 {name=l48 lab=vss}
T {1 unit} 230 -360 0 0 0.15 0.15 {}
C {nfet.sym} 200 -250 0 0 {name=N21[4:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -280 0 0 {name=l49 lab=p0_0,p0_1,p0_2,p0_3,p0_4}
C {lab_pin.sym} 180 -250 0 0 {name=l50 lab=bias_p}
C {lab_pin.sym} 220 -220 0 0 {name=l51 lab=p0_1,p0_2,p0_3,p0_4,vss}
C {lab_pin.sym} 220 -250 0 0 {name=l52 lab=vss}
T {1 unit} 230 -210 0 0 0.15 0.15 {}
C {nfet.sym} 500 -400 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -430 0 0 {name=l53 lab=casc_p}
C {lab_pin.sym} 480 -400 0 0 {name=l54 lab=trim1}
C {lab_pin.sym} 520 -370 0 0 {name=l55 lab=p1_0}
C {lab_pin.sym} 520 -400 0 0 {name=l56 lab=vss}
T {2 units} 530 -360 0 0 0.15 0.15 {}
C {nfet.sym} 500 -250 0 0 {name=N22[4:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 -280 0 0 {name=l57 lab=p1_0,p1_1,p1_2,p1_3,p1_4}
C {lab_pin.sym} 480 -250 0 0 {name=l58 lab=bias_p}
C {lab_pin.sym} 520 -220 0 0 {name=l59 lab=p1_1,p1_2,p1_3,p1_4,vss}
C {lab_pin.sym} 520 -250 0 0 {name=l60 lab=vss}
T {2 units} 530 -210 0 0 0.15 0.15 {}
C {nfet.sym} 800 -400 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -430 0 0 {name=l61 lab=casc_p}
C {lab_pin.sym} 780 -400 0 0 {name=l62 lab=trim2}
C {lab_pin.sym} 820 -370 0 0 {name=l63 lab=p2_0}
C {lab_pin.sym} 820 -400 0 0 {name=l64 lab=vss}
T {4 units} 830 -360 0 0 0.15 0.15 {}
C {nfet.sym} 800 -250 0 0 {name=N23[4:0] model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 -280 0 0 {name=l65 lab=p2_0,p2_1,p2_2,p2_3,p2_4}
C {lab_pin.sym} 780 -250 0 0 {name=l66 lab=bias_p}
C {lab_pin.sym} 820 -220 0 0 {name=l67 lab=p2_1,p2_2,p2_3,p2_4,vss}
C {lab_pin.sym} 820 -250 0 0 {name=l68 lab=vss}
T {4 units} 830 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -400 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 -430 0 0 {name=l69 lab=casc_p}
C {lab_pin.sym} 1080 -400 0 0 {name=l70 lab=trim3}
C {lab_pin.sym} 1120 -370 0 0 {name=l71 lab=p3_0}
C {lab_pin.sym} 1120 -400 0 0 {name=l72 lab=vss}
T {8 units} 1130 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -250 0 0 {name=N24[4:0] model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1120 -280 0 0 {name=l73 lab=p3_0,p3_1,p3_2,p3_3,p3_4}
C {lab_pin.sym} 1080 -250 0 0 {name=l74 lab=bias_p}
C {lab_pin.sym} 1120 -220 0 0 {name=l75 lab=p3_1,p3_2,p3_3,p3_4,vss}
C {lab_pin.sym} 1120 -250 0 0 {name=l76 lab=vss}
T {8 units} 1130 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -400 0 0 {name=N15 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 -430 0 0 {name=l77 lab=casc_p}
C {lab_pin.sym} 1380 -400 0 0 {name=l78 lab=trim4}
C {lab_pin.sym} 1420 -370 0 0 {name=l79 lab=p4_0}
C {lab_pin.sym} 1420 -400 0 0 {name=l80 lab=vss}
T {16 units} 1430 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -250 0 0 {name=N25[4:0] model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1420 -280 0 0 {name=l81 lab=p4_0,p4_1,p4_2,p4_3,p4_4}
C {lab_pin.sym} 1380 -250 0 0 {name=l82 lab=bias_p}
C {lab_pin.sym} 1420 -220 0 0 {name=l83 lab=p4_1,p4_2,p4_3,p4_4,vss}
C {lab_pin.sym} 1420 -250 0 0 {name=l84 lab=vss}
T {16 units} 1430 -210 0 0 0.15 0.15 {}
T {xn side, the same} 1660 -450 0 0 0.2 0.2 {}
C {nfet.sym} 1700 -400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1720 -430 0 0 {name=l85 lab=casc_n}
C {lab_pin.sym} 1680 -400 0 0 {name=l86 lab=trim0}
C {lab_pin.sym} 1720 -370 0 0 {name=l87 lab=n0_0}
C {lab_pin.sym} 1720 -400 0 0 {name=l88 lab=vss}
T {as N11} 1730 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -250 0 0 {name=N26[4:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 -280 0 0 {name=l89 lab=n0_0,n0_1,n0_2,n0_3,n0_4}
C {lab_pin.sym} 1680 -250 0 0 {name=l90 lab=bias_n}
C {lab_pin.sym} 1720 -220 0 0 {name=l91 lab=n0_1,n0_2,n0_3,n0_4,vss}
C {lab_pin.sym} 1720 -250 0 0 {name=l92 lab=vss}
T {as N21} 1730 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -400 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -430 0 0 {name=l93 lab=casc_n}
C {lab_pin.sym} 1980 -400 0 0 {name=l94 lab=trim1}
C {lab_pin.sym} 2020 -370 0 0 {name=l95 lab=n1_0}
C {lab_pin.sym} 2020 -400 0 0 {name=l96 lab=vss}
T {as N12} 2030 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -250 0 0 {name=N27[4:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 -280 0 0 {name=l97 lab=n1_0,n1_1,n1_2,n1_3,n1_4}
C {lab_pin.sym} 1980 -250 0 0 {name=l98 lab=bias_n}
C {lab_pin.sym} 2020 -220 0 0 {name=l99 lab=n1_1,n1_2,n1_3,n1_4,vss}
C {lab_pin.sym} 2020 -250 0 0 {name=l100 lab=vss}
T {as N22} 2030 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2300 -400 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 -430 0 0 {name=l101 lab=casc_n}
C {lab_pin.sym} 2280 -400 0 0 {name=l102 lab=trim2}
C {lab_pin.sym} 2320 -370 0 0 {name=l103 lab=n2_0}
C {lab_pin.sym} 2320 -400 0 0 {name=l104 lab=vss}
T {as N13} 2330 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2300 -250 0 0 {name=N28[4:0] model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2320 -280 0 0 {name=l105 lab=n2_0,n2_1,n2_2,n2_3,n2_4}
C {lab_pin.sym} 2280 -250 0 0 {name=l106 lab=bias_n}
C {lab_pin.sym} 2320 -220 0 0 {name=l107 lab=n2_1,n2_2,n2_3,n2_4,vss}
C {lab_pin.sym} 2320 -250 0 0 {name=l108 lab=vss}
T {as N23} 2330 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2600 -400 0 0 {name=N19 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2620 -430 0 0 {name=l109 lab=casc_n}
C {lab_pin.sym} 2580 -400 0 0 {name=l110 lab=trim3}
C {lab_pin.sym} 2620 -370 0 0 {name=l111 lab=n3_0}
C {lab_pin.sym} 2620 -400 0 0 {name=l112 lab=vss}
T {as N14} 2630 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2600 -250 0 0 {name=N29[4:0] model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 -280 0 0 {name=l113 lab=n3_0,n3_1,n3_2,n3_3,n3_4}
C {lab_pin.sym} 2580 -250 0 0 {name=l114 lab=bias_n}
C {lab_pin.sym} 2620 -220 0 0 {name=l115 lab=n3_1,n3_2,n3_3,n3_4,vss}
C {lab_pin.sym} 2620 -250 0 0 {name=l116 lab=vss}
T {as N24} 2630 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -400 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2920 -430 0 0 {name=l117 lab=casc_n}
C {lab_pin.sym} 2880 -400 0 0 {name=l118 lab=trim4}
C {lab_pin.sym} 2920 -370 0 0 {name=l119 lab=n4_0}
C {lab_pin.sym} 2920 -400 0 0 {name=l120 lab=vss}
T {as N15} 2930 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -250 0 0 {name=N30[4:0] model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2920 -280 0 0 {name=l121 lab=n4_0,n4_1,n4_2,n4_3,n4_4}
C {lab_pin.sym} 2880 -250 0 0 {name=l122 lab=bias_n}
C {lab_pin.sym} 2920 -220 0 0 {name=l123 lab=n4_1,n4_2,n4_3,n4_4,vss}
C {lab_pin.sym} 2920 -250 0 0 {name=l124 lab=vss}
T {as N25} 2930 -210 0 0 0.15 0.15 {}
T {wire load} 160 -90 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C3[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l125 lab=sign_b,bias_p,bias_n,casc_p,casc_n}
C {lab_pin.sym} 200 30 0 0 {name=l126 lab=vss}
C {capa.sym} 400 0 0 0 {name=C4[7:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l127 lab=bleed_p1,bleed_p2,bleed_p3,bleed_p4,bleed_n1,bleed_n2,bleed_n3,bleed_n4}
C {lab_pin.sym} 400 30 0 0 {name=l128 lab=vss}
C {capa.sym} 600 0 0 0 {name=C5[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l129 lab=p0_0,p0_1,p0_2,p0_3,p0_4}
C {lab_pin.sym} 600 30 0 0 {name=l130 lab=vss}
C {capa.sym} 800 0 0 0 {name=C6[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l131 lab=p1_0,p1_1,p1_2,p1_3,p1_4}
C {lab_pin.sym} 800 30 0 0 {name=l132 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C7[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l133 lab=p2_0,p2_1,p2_2,p2_3,p2_4}
C {lab_pin.sym} 1000 30 0 0 {name=l134 lab=vss}
C {capa.sym} 1200 0 0 0 {name=C8[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l135 lab=p3_0,p3_1,p3_2,p3_3,p3_4}
C {lab_pin.sym} 1200 30 0 0 {name=l136 lab=vss}
C {capa.sym} 1400 0 0 0 {name=C9[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l137 lab=p4_0,p4_1,p4_2,p4_3,p4_4}
C {lab_pin.sym} 1400 30 0 0 {name=l138 lab=vss}
C {capa.sym} 1700 0 0 0 {name=C10[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l139 lab=n0_0,n0_1,n0_2,n0_3,n0_4}
C {lab_pin.sym} 1700 30 0 0 {name=l140 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C11[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l141 lab=n1_0,n1_1,n1_2,n1_3,n1_4}
C {lab_pin.sym} 1900 30 0 0 {name=l142 lab=vss}
C {capa.sym} 2100 0 0 0 {name=C12[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l143 lab=n2_0,n2_1,n2_2,n2_3,n2_4}
C {lab_pin.sym} 2100 30 0 0 {name=l144 lab=vss}
C {capa.sym} 2300 0 0 0 {name=C13[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l145 lab=n3_0,n3_1,n3_2,n3_3,n3_4}
C {lab_pin.sym} 2300 30 0 0 {name=l146 lab=vss}
C {capa.sym} 2500 0 0 0 {name=C14[4:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l147 lab=n4_0,n4_1,n4_2,n4_3,n4_4}
C {lab_pin.sym} 2500 30 0 0 {name=l148 lab=vss}
