v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 1 {name=p1 lab=xp}
C {iopin.sym} -400 -750 0 1 {name=p2 lab=xn}
C {iopin.sym} -400 -700 0 1 {name=p3 lab=m0}
C {iopin.sym} -400 -650 0 1 {name=p4 lab=m1}
C {iopin.sym} -400 -600 0 1 {name=p5 lab=m2}
C {iopin.sym} -400 -550 0 1 {name=p6 lab=m3}
C {iopin.sym} -400 -500 0 1 {name=p7 lab=m4}
C {iopin.sym} -400 -450 0 1 {name=p8 lab=m5}
C {iopin.sym} -400 -400 0 1 {name=p9 lab=m6}
C {iopin.sym} -400 -350 0 1 {name=p10 lab=m7}
C {iopin.sym} -400 -300 0 1 {name=p11 lab=vbn}
C {iopin.sym} -400 -250 0 1 {name=p12 lab=vdd}
C {iopin.sym} -400 -200 0 1 {name=p13 lab=vss}
T {Built as slicer_trim, with two more magnitude bits, a larger bleed and degenerated units.
Sign 0 steers the current into xn and raises the threshold. m7 is the sign.} -400 -1200 0 0 0.2 0.2 {}
T {The unit follows the NMOS strength, not vbn. With vbn units the ss_hot range ran to 295 mV and
the slicer's own compression there made the top step 10 mV.} -400 -1130 0 0 0.2 0.2 {}
T {sign inverter} 160 -890 0 0 0.2 0.2 {}
C {pfet.sym} 200 -800 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -830 0 0 {name=l1 lab=sign_b}
C {lab_pin.sym} 180 -800 0 0 {name=l2 lab=m7}
C {lab_pin.sym} 220 -770 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -800 0 0 {name=l4 lab=vdd}
T {static logic, minimum} 230 -760 0 0 0.15 0.15 {}
C {nfet.sym} 200 -650 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -680 0 0 {name=l5 lab=sign_b}
C {lab_pin.sym} 180 -650 0 0 {name=l6 lab=m7}
C {lab_pin.sym} 220 -620 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -650 0 0 {name=l8 lab=vss}
T {as N1} 230 -610 0 0 0.15 0.15 {}
T {reference} 460 -890 0 0 0.2 0.2 {}
C {pfet.sym} 500 -800 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -830 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 480 -800 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 520 -770 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -800 0 0 {name=l12 lab=vdd}
T {diode, 6 uA at tt} 530 -760 0 0 0.15 0.15 {}
C {nfet.sym} 500 -650 0 0 {name=N4[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -680 0 0 {name=l13 lab=ref,ref_1,ref_2,ref_3,ref_4,ref_5,ref_6,ref_7}
C {lab_pin.sym} 480 -650 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 520 -620 0 0 {name=l15 lab=ref_1,ref_2,ref_3,ref_4,ref_5,ref_6,ref_7,vss}
C {lab_pin.sym} 520 -650 0 0 {name=l16 lab=vss}
T {as in slicer_trim, 6 uA at tt} 530 -610 0 0 0.15 0.15 {}
C {pfet.sym} 800 -800 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -830 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 780 -800 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 820 -770 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -800 0 0 {name=l20 lab=vdd}
T {4:1 of N3, 24 uA, so the gate lines recover within a cycle from a kick or a code change of the same sign} 830 -760 0 0 0.15 0.15 {}
C {nfet.sym} 800 -650 0 0 {name=N6[2:0] model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 820 -680 0 0 {name=l21 lab=bias,bias_1,bias_2}
C {lab_pin.sym} 780 -650 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 820 -620 0 0 {name=l23 lab=bias_1,bias_2,vss}
C {lab_pin.sym} 820 -650 0 0 {name=l24 lab=vss}
T {fifteen units wide: 1.6 uA units at tt. With 1.85 uA the top steps at ss_hot broke the step error row} 830 -610 0 0 0.15 0.15 {}
T {bias steering} 1060 -890 0 0 0.2 0.2 {}
C {nfet.sym} 1100 -800 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 -830 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 1080 -800 0 0 {name=l26 lab=m7}
C {lab_pin.sym} 1120 -770 0 0 {name=l27 lab=bias_p}
C {lab_pin.sym} 1120 -800 0 0 {name=l28 lab=vss}
T {passes the bias, no DC; four fins for a fast gate line} 1130 -760 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -650 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 -680 0 0 {name=l29 lab=bias_p}
C {lab_pin.sym} 1080 -650 0 0 {name=l30 lab=sign_b}
C {lab_pin.sym} 1120 -620 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 -650 0 0 {name=l32 lab=vss}
T {grounds the idle side, no DC} 1130 -610 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -800 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 -830 0 0 {name=l33 lab=bias}
C {lab_pin.sym} 1380 -800 0 0 {name=l34 lab=sign_b}
C {lab_pin.sym} 1420 -770 0 0 {name=l35 lab=bias_n}
C {lab_pin.sym} 1420 -800 0 0 {name=l36 lab=vss}
T {as N7} 1430 -760 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -650 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -680 0 0 {name=l37 lab=bias_n}
C {lab_pin.sym} 1380 -650 0 0 {name=l38 lab=m7}
C {lab_pin.sym} 1420 -620 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -650 0 0 {name=l40 lab=vss}
T {as N8} 1430 -610 0 0 0.15 0.15 {}
T {80 fF for four times the trim's units; with N5 at 24 uA the line settles well within a cycle, except after a change of sign, when it charges from zero} 1660 -870 0 0 0.15 0.15 {}
C {capa.sym} 1700 -750 0 0 {name=C1 value="\{80f*cap_scale\}" m=1}
C {lab_pin.sym} 1700 -780 0 0 {name=l41 lab=bias_p}
C {lab_pin.sym} 1700 -720 0 0 {name=l42 lab=vss}
C {capa.sym} 1900 -750 0 0 {name=C2 value="\{80f*cap_scale\}" m=1}
C {lab_pin.sym} 1900 -780 0 0 {name=l43 lab=bias_n}
C {lab_pin.sym} 1900 -720 0 0 {name=l44 lab=vss}
T {cascodes} 2160 -890 0 0 0.2 0.2 {}
C {nfet.sym} 2200 -800 0 0 {name=N11 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2220 -830 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 2180 -800 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2220 -770 0 0 {name=l47 lab=casc_p}
C {lab_pin.sym} 2220 -800 0 0 {name=l48 lab=vss}
T {24 fins, twice the 7-bit DAC's, for up to 127 units and the bleed} 2230 -760 0 0 0.15 0.15 {}
C {nfet.sym} 2500 -800 0 0 {name=N12 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2520 -830 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 2480 -800 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 2520 -770 0 0 {name=l51 lab=casc_n}
C {lab_pin.sym} 2520 -800 0 0 {name=l52 lab=vss}
T {as N11} 2530 -760 0 0 0.15 0.15 {}
C {nfet.sym} 2200 -600 0 0 {name=N13[2:0] model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2220 -630 0 0 {name=l53 lab=casc_p,bleed_p1,bleed_p2}
C {lab_pin.sym} 2180 -600 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 2220 -570 0 0 {name=l55 lab=bleed_p1,bleed_p2,vss}
C {lab_pin.sym} 2220 -600 0 0 {name=l56 lab=vss}
T {bleed, 20 uA: the cascode's gate-source voltage then moves little over the first units, which
with 6.6 uA made the step from 0 to 1 half as large again as the steps near code 8} 2230 -560 0 0 0.15 0.15 {}
C {nfet.sym} 2500 -600 0 0 {name=N14[2:0] model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2520 -630 0 0 {name=l57 lab=casc_n,bleed_n1,bleed_n2}
C {lab_pin.sym} 2480 -600 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 2520 -570 0 0 {name=l59 lab=bleed_n1,bleed_n2,vss}
C {lab_pin.sym} 2520 -600 0 0 {name=l60 lab=vss}
T {as N13} 2530 -560 0 0 0.15 0.15 {}
T {xp side, bit k: switch, then 2^k fins three high} 160 -450 0 0 0.2 0.2 {}
T {Switches: 1 fin up to bit 2, then a quarter fin a unit, as in the 7-bit DAC.} 160 -500 0 0 0.15 0.15 {}
C {nfet.sym} 200 -400 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -430 0 0 {name=l61 lab=casc_p}
C {lab_pin.sym} 180 -400 0 0 {name=l62 lab=m0}
C {lab_pin.sym} 220 -370 0 0 {name=l63 lab=p0_0}
C {lab_pin.sym} 220 -400 0 0 {name=l64 lab=vss}
T {1 unit} 230 -360 0 0 0.15 0.15 {}
C {nfet.sym} 500 -400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -430 0 0 {name=l65 lab=casc_p}
C {lab_pin.sym} 480 -400 0 0 {name=l66 lab=m1}
C {lab_pin.sym} 520 -370 0 0 {name=l67 lab=p1_0}
C {lab_pin.sym} 520 -400 0 0 {name=l68 lab=vss}
T {2 units} 530 -360 0 0 0.15 0.15 {}
C {nfet.sym} 800 -400 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -430 0 0 {name=l69 lab=casc_p}
C {lab_pin.sym} 780 -400 0 0 {name=l70 lab=m2}
C {lab_pin.sym} 820 -370 0 0 {name=l71 lab=p2_0}
C {lab_pin.sym} 820 -400 0 0 {name=l72 lab=vss}
T {4 units} 830 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -400 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 -430 0 0 {name=l73 lab=casc_p}
C {lab_pin.sym} 1080 -400 0 0 {name=l74 lab=m3}
C {lab_pin.sym} 1120 -370 0 0 {name=l75 lab=p3_0}
C {lab_pin.sym} 1120 -400 0 0 {name=l76 lab=vss}
T {8 units} 1130 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -400 0 0 {name=N19 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 -430 0 0 {name=l77 lab=casc_p}
C {lab_pin.sym} 1380 -400 0 0 {name=l78 lab=m4}
C {lab_pin.sym} 1420 -370 0 0 {name=l79 lab=p4_0}
C {lab_pin.sym} 1420 -400 0 0 {name=l80 lab=vss}
T {16 units} 1430 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -400 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 -430 0 0 {name=l81 lab=casc_p}
C {lab_pin.sym} 1680 -400 0 0 {name=l82 lab=m5}
C {lab_pin.sym} 1720 -370 0 0 {name=l83 lab=p5_0}
C {lab_pin.sym} 1720 -400 0 0 {name=l84 lab=vss}
T {32 units} 1730 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -400 0 0 {name=N21 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2020 -430 0 0 {name=l85 lab=casc_p}
C {lab_pin.sym} 1980 -400 0 0 {name=l86 lab=m6}
C {lab_pin.sym} 2020 -370 0 0 {name=l87 lab=p6_0}
C {lab_pin.sym} 2020 -400 0 0 {name=l88 lab=vss}
T {64 units} 2030 -360 0 0 0.15 0.15 {}
T {xn side, the same} 2260 -450 0 0 0.2 0.2 {}
C {nfet.sym} 2300 -400 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 -430 0 0 {name=l89 lab=casc_n}
C {lab_pin.sym} 2280 -400 0 0 {name=l90 lab=m0}
C {lab_pin.sym} 2320 -370 0 0 {name=l91 lab=n0_0}
C {lab_pin.sym} 2320 -400 0 0 {name=l92 lab=vss}
T {as N15} 2330 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2600 -400 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 -430 0 0 {name=l93 lab=casc_n}
C {lab_pin.sym} 2580 -400 0 0 {name=l94 lab=m1}
C {lab_pin.sym} 2620 -370 0 0 {name=l95 lab=n1_0}
C {lab_pin.sym} 2620 -400 0 0 {name=l96 lab=vss}
T {as N16} 2630 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -400 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2920 -430 0 0 {name=l97 lab=casc_n}
C {lab_pin.sym} 2880 -400 0 0 {name=l98 lab=m2}
C {lab_pin.sym} 2920 -370 0 0 {name=l99 lab=n2_0}
C {lab_pin.sym} 2920 -400 0 0 {name=l100 lab=vss}
T {as N17} 2930 -360 0 0 0.15 0.15 {}
C {nfet.sym} 3200 -400 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3220 -430 0 0 {name=l101 lab=casc_n}
C {lab_pin.sym} 3180 -400 0 0 {name=l102 lab=m3}
C {lab_pin.sym} 3220 -370 0 0 {name=l103 lab=n3_0}
C {lab_pin.sym} 3220 -400 0 0 {name=l104 lab=vss}
T {as N18} 3230 -360 0 0 0.15 0.15 {}
C {nfet.sym} 3500 -400 0 0 {name=N26 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3520 -430 0 0 {name=l105 lab=casc_n}
C {lab_pin.sym} 3480 -400 0 0 {name=l106 lab=m4}
C {lab_pin.sym} 3520 -370 0 0 {name=l107 lab=n4_0}
C {lab_pin.sym} 3520 -400 0 0 {name=l108 lab=vss}
T {as N19} 3530 -360 0 0 0.15 0.15 {}
C {nfet.sym} 3800 -400 0 0 {name=N27 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3820 -430 0 0 {name=l109 lab=casc_n}
C {lab_pin.sym} 3780 -400 0 0 {name=l110 lab=m5}
C {lab_pin.sym} 3820 -370 0 0 {name=l111 lab=n5_0}
C {lab_pin.sym} 3820 -400 0 0 {name=l112 lab=vss}
T {as N20} 3830 -360 0 0 0.15 0.15 {}
C {nfet.sym} 4100 -400 0 0 {name=N28 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4120 -430 0 0 {name=l113 lab=casc_n}
C {lab_pin.sym} 4080 -400 0 0 {name=l114 lab=m6}
C {lab_pin.sym} 4120 -370 0 0 {name=l115 lab=n6_0}
C {lab_pin.sym} 4120 -400 0 0 {name=l116 lab=vss}
T {as N21} 4130 -360 0 0 0.15 0.15 {}
C {nfet.sym} 200 -250 0 0 {name=N29[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -280 0 0 {name=l117 lab=p0_0,p0_1,p0_2}
C {lab_pin.sym} 180 -250 0 0 {name=l118 lab=bias_p}
C {lab_pin.sym} 220 -220 0 0 {name=l119 lab=p0_1,p0_2,deg_p}
C {lab_pin.sym} 220 -250 0 0 {name=l120 lab=vss}
T {1 unit} 230 -210 0 0 0.15 0.15 {}
C {nfet.sym} 500 -250 0 0 {name=N30[2:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -280 0 0 {name=l121 lab=p1_0,p1_1,p1_2}
C {lab_pin.sym} 480 -250 0 0 {name=l122 lab=bias_p}
C {lab_pin.sym} 520 -220 0 0 {name=l123 lab=p1_1,p1_2,deg_p}
C {lab_pin.sym} 520 -250 0 0 {name=l124 lab=vss}
T {2 units} 530 -210 0 0 0.15 0.15 {}
C {nfet.sym} 800 -250 0 0 {name=N31[2:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -280 0 0 {name=l125 lab=p2_0,p2_1,p2_2}
C {lab_pin.sym} 780 -250 0 0 {name=l126 lab=bias_p}
C {lab_pin.sym} 820 -220 0 0 {name=l127 lab=p2_1,p2_2,deg_p}
C {lab_pin.sym} 820 -250 0 0 {name=l128 lab=vss}
T {4 units} 830 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -250 0 0 {name=N32[2:0] model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 -280 0 0 {name=l129 lab=p3_0,p3_1,p3_2}
C {lab_pin.sym} 1080 -250 0 0 {name=l130 lab=bias_p}
C {lab_pin.sym} 1120 -220 0 0 {name=l131 lab=p3_1,p3_2,deg_p}
C {lab_pin.sym} 1120 -250 0 0 {name=l132 lab=vss}
T {8 units} 1130 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -250 0 0 {name=N33[2:0] model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 -280 0 0 {name=l133 lab=p4_0,p4_1,p4_2}
C {lab_pin.sym} 1380 -250 0 0 {name=l134 lab=bias_p}
C {lab_pin.sym} 1420 -220 0 0 {name=l135 lab=p4_1,p4_2,deg_p}
C {lab_pin.sym} 1420 -250 0 0 {name=l136 lab=vss}
T {16 units} 1430 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -250 0 0 {name=N34[2:0] model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1720 -280 0 0 {name=l137 lab=p5_0,p5_1,p5_2}
C {lab_pin.sym} 1680 -250 0 0 {name=l138 lab=bias_p}
C {lab_pin.sym} 1720 -220 0 0 {name=l139 lab=p5_1,p5_2,deg_p}
C {lab_pin.sym} 1720 -250 0 0 {name=l140 lab=vss}
T {32 units} 1730 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -250 0 0 {name=N35[2:0] model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2020 -280 0 0 {name=l141 lab=p6_0,p6_1,p6_2}
C {lab_pin.sym} 1980 -250 0 0 {name=l142 lab=bias_p}
C {lab_pin.sym} 2020 -220 0 0 {name=l143 lab=p6_1,p6_2,deg_p}
C {lab_pin.sym} 2020 -250 0 0 {name=l144 lab=vss}
T {64 units} 2030 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2300 -250 0 0 {name=N36[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 -280 0 0 {name=l145 lab=n0_0,n0_1,n0_2}
C {lab_pin.sym} 2280 -250 0 0 {name=l146 lab=bias_n}
C {lab_pin.sym} 2320 -220 0 0 {name=l147 lab=n0_1,n0_2,deg_n}
C {lab_pin.sym} 2320 -250 0 0 {name=l148 lab=vss}
T {as N29} 2330 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2600 -250 0 0 {name=N37[2:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 -280 0 0 {name=l149 lab=n1_0,n1_1,n1_2}
C {lab_pin.sym} 2580 -250 0 0 {name=l150 lab=bias_n}
C {lab_pin.sym} 2620 -220 0 0 {name=l151 lab=n1_1,n1_2,deg_n}
C {lab_pin.sym} 2620 -250 0 0 {name=l152 lab=vss}
T {as N30} 2630 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -250 0 0 {name=N38[2:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2920 -280 0 0 {name=l153 lab=n2_0,n2_1,n2_2}
C {lab_pin.sym} 2880 -250 0 0 {name=l154 lab=bias_n}
C {lab_pin.sym} 2920 -220 0 0 {name=l155 lab=n2_1,n2_2,deg_n}
C {lab_pin.sym} 2920 -250 0 0 {name=l156 lab=vss}
T {as N31} 2930 -210 0 0 0.15 0.15 {}
C {nfet.sym} 3200 -250 0 0 {name=N39[2:0] model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3220 -280 0 0 {name=l157 lab=n3_0,n3_1,n3_2}
C {lab_pin.sym} 3180 -250 0 0 {name=l158 lab=bias_n}
C {lab_pin.sym} 3220 -220 0 0 {name=l159 lab=n3_1,n3_2,deg_n}
C {lab_pin.sym} 3220 -250 0 0 {name=l160 lab=vss}
T {as N32} 3230 -210 0 0 0.15 0.15 {}
C {nfet.sym} 3500 -250 0 0 {name=N40[2:0] model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3520 -280 0 0 {name=l161 lab=n4_0,n4_1,n4_2}
C {lab_pin.sym} 3480 -250 0 0 {name=l162 lab=bias_n}
C {lab_pin.sym} 3520 -220 0 0 {name=l163 lab=n4_1,n4_2,deg_n}
C {lab_pin.sym} 3520 -250 0 0 {name=l164 lab=vss}
T {as N33} 3530 -210 0 0 0.15 0.15 {}
C {nfet.sym} 3800 -250 0 0 {name=N41[2:0] model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3820 -280 0 0 {name=l165 lab=n5_0,n5_1,n5_2}
C {lab_pin.sym} 3780 -250 0 0 {name=l166 lab=bias_n}
C {lab_pin.sym} 3820 -220 0 0 {name=l167 lab=n5_1,n5_2,deg_n}
C {lab_pin.sym} 3820 -250 0 0 {name=l168 lab=vss}
T {as N34} 3830 -210 0 0 0.15 0.15 {}
C {nfet.sym} 4100 -250 0 0 {name=N42[2:0] model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 4120 -280 0 0 {name=l169 lab=n6_0,n6_1,n6_2}
C {lab_pin.sym} 4080 -250 0 0 {name=l170 lab=bias_n}
C {lab_pin.sym} 4120 -220 0 0 {name=l171 lab=n6_1,n6_2,deg_n}
C {lab_pin.sym} 4120 -250 0 0 {name=l172 lab=vss}
T {as N35} 4130 -210 0 0 0.15 0.15 {}
T {degeneration} 4400 -450 0 0 0.2 0.2 {}
C {nfet.sym} 4400 -300 0 0 {name=N43 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 4420 -330 0 0 {name=l173 lab=deg_p}
C {lab_pin.sym} 4420 -270 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 4380 -300 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 4420 -300 0 0 {name=l302 lab=vss}
C {nfet.sym} 4700 -300 0 0 {name=N44 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 4720 -330 0 0 {name=l175 lab=deg_n}
C {lab_pin.sym} 4720 -270 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 4680 -300 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 4720 -300 0 0 {name=l304 lab=vss}
T {Units return through a 10-fin NMOS in triode a side, so each further unit adds a little less current, against the
slicer's own expansion at large thresholds. It weakens hot, where that expansion is strongest: a 170 ohm resistor
held tt and ff_cold but let the steps grow to 12 mV at ss_hot. With 14 fins slicer E latched at the top ss_hot codes:
above about 200 mV its outputs no longer reset evenly and a 1 held it at 1 for inputs 40 mV below its threshold.} 4400 -220 0 0 0.15 0.15 {}
T {Every switched node carries the same wire load whatever its bit, and each bit switched on lost about 0.4 mV
(ff_cold). Bit k's node is padded with (2^k - 1) x 0.2 fF, so that loss grows with the weight as the current does.} 4400 -160 0 0 0.15 0.15 {}
C {capa.sym} 4400 -20 0 0 {name=C21 value="\{0.20f*cap_scale\}" m=1}
C {lab_pin.sym} 4400 -50 0 0 {name=l177 lab=p1_0}
C {lab_pin.sym} 4400 10 0 0 {name=l178 lab=vss}
C {capa.sym} 4600 -20 0 0 {name=C22 value="\{0.60f*cap_scale\}" m=1}
C {lab_pin.sym} 4600 -50 0 0 {name=l179 lab=p2_0}
C {lab_pin.sym} 4600 10 0 0 {name=l180 lab=vss}
C {capa.sym} 4800 -20 0 0 {name=C23 value="\{1.40f*cap_scale\}" m=1}
C {lab_pin.sym} 4800 -50 0 0 {name=l181 lab=p3_0}
C {lab_pin.sym} 4800 10 0 0 {name=l182 lab=vss}
C {capa.sym} 5000 -20 0 0 {name=C24 value="\{3.00f*cap_scale\}" m=1}
C {lab_pin.sym} 5000 -50 0 0 {name=l183 lab=p4_0}
C {lab_pin.sym} 5000 10 0 0 {name=l184 lab=vss}
C {capa.sym} 5200 -20 0 0 {name=C25 value="\{6.20f*cap_scale\}" m=1}
C {lab_pin.sym} 5200 -50 0 0 {name=l185 lab=p5_0}
C {lab_pin.sym} 5200 10 0 0 {name=l186 lab=vss}
C {capa.sym} 5400 -20 0 0 {name=C26 value="\{12.60f*cap_scale\}" m=1}
C {lab_pin.sym} 5400 -50 0 0 {name=l187 lab=p6_0}
C {lab_pin.sym} 5400 10 0 0 {name=l188 lab=vss}
C {capa.sym} 5800 -20 0 0 {name=C27 value="\{0.20f*cap_scale\}" m=1}
C {lab_pin.sym} 5800 -50 0 0 {name=l189 lab=n1_0}
C {lab_pin.sym} 5800 10 0 0 {name=l190 lab=vss}
C {capa.sym} 6000 -20 0 0 {name=C28 value="\{0.60f*cap_scale\}" m=1}
C {lab_pin.sym} 6000 -50 0 0 {name=l191 lab=n2_0}
C {lab_pin.sym} 6000 10 0 0 {name=l192 lab=vss}
C {capa.sym} 6200 -20 0 0 {name=C29 value="\{1.40f*cap_scale\}" m=1}
C {lab_pin.sym} 6200 -50 0 0 {name=l193 lab=n3_0}
C {lab_pin.sym} 6200 10 0 0 {name=l194 lab=vss}
C {capa.sym} 6400 -20 0 0 {name=C30 value="\{3.00f*cap_scale\}" m=1}
C {lab_pin.sym} 6400 -50 0 0 {name=l195 lab=n4_0}
C {lab_pin.sym} 6400 10 0 0 {name=l196 lab=vss}
C {capa.sym} 6600 -20 0 0 {name=C31 value="\{6.20f*cap_scale\}" m=1}
C {lab_pin.sym} 6600 -50 0 0 {name=l197 lab=n5_0}
C {lab_pin.sym} 6600 10 0 0 {name=l198 lab=vss}
C {capa.sym} 6800 -20 0 0 {name=C32 value="\{12.60f*cap_scale\}" m=1}
C {lab_pin.sym} 6800 -50 0 0 {name=l199 lab=n6_0}
C {lab_pin.sym} 6800 10 0 0 {name=l200 lab=vss}
T {wire load} 160 -90 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C3[9:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l201 lab=sign_b,ref,ref_1,ref_2,ref_3,ref_4,ref_5,ref_6,ref_7,bias}
C {lab_pin.sym} 200 30 0 0 {name=l202 lab=vss}
C {capa.sym} 400 0 0 0 {name=C4[11:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l203 lab=bias_1,bias_2,bias_p,bias_n,casc_p,casc_n,bleed_p1,bleed_p2,bleed_n1,bleed_n2,deg_p,deg_n}
C {lab_pin.sym} 400 30 0 0 {name=l204 lab=vss}
C {capa.sym} 600 0 0 0 {name=C5[20:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l205 lab=p0_0,p0_1,p0_2,p1_0,p1_1,p1_2,p2_0,p2_1,p2_2,p3_0,p3_1,p3_2,p4_0,p4_1,p4_2,p5_0,p5_1,p5_2,p6_0,p6_1,p6_2}
C {lab_pin.sym} 600 30 0 0 {name=l206 lab=vss}
C {capa.sym} 800 0 0 0 {name=C6[20:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l207 lab=n0_0,n0_1,n0_2,n1_0,n1_1,n1_2,n2_0,n2_1,n2_2,n3_0,n3_1,n3_2,n4_0,n4_1,n4_2,n5_0,n5_1,n5_2,n6_0,n6_1,n6_2}
C {lab_pin.sym} 800 30 0 0 {name=l208 lab=vss}
