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
Sign 0 steers the current into xn and raises the threshold.} -400 -1200 0 0 0.2 0.2 {}
T {The unit current comes from a stack of NMOS with their gates at vdd, not from vbn. It follows the
NMOS strength, as the slicer's mV per uA does inversely, so the step holds within about 5 % over the corners.
A vbn unit spread the step 2 to 1 between ss_hot and ff_cold.} -400 -1130 0 0 0.2 0.2 {}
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
T {eight in series set 6 uA at tt, 4.2 at ss_hot, 8.5 at ff_cold} 530 -610 0 0 0.15 0.15 {}
C {pfet.sym} 800 -800 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -830 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 780 -800 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 820 -770 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -800 0 0 {name=l20 lab=vdd}
T {mirror 1:1 of N3} 830 -760 0 0 0.15 0.15 {}
C {nfet.sym} 800 -650 0 0 {name=N6[2:0] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 -680 0 0 {name=l21 lab=bias,bias_1,bias_2}
C {lab_pin.sym} 780 -650 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 820 -620 0 0 {name=l23 lab=bias_1,bias_2,vss}
C {lab_pin.sym} 820 -650 0 0 {name=l24 lab=vss}
T {three units wide, so a unit is a third of the reference} 830 -610 0 0 0.15 0.15 {}
T {bias steering} 1060 -890 0 0 0.2 0.2 {}
C {nfet.sym} 1100 -800 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 -830 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 1080 -800 0 0 {name=l26 lab=trim5}
C {lab_pin.sym} 1120 -770 0 0 {name=l27 lab=bias_p}
C {lab_pin.sym} 1120 -800 0 0 {name=l28 lab=vss}
T {passes the bias, carries no DC} 1130 -760 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -650 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 -680 0 0 {name=l29 lab=bias_p}
C {lab_pin.sym} 1080 -650 0 0 {name=l30 lab=sign_b}
C {lab_pin.sym} 1120 -620 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 -650 0 0 {name=l32 lab=vss}
T {grounds the idle side, no DC} 1130 -610 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -800 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -830 0 0 {name=l33 lab=bias}
C {lab_pin.sym} 1380 -800 0 0 {name=l34 lab=sign_b}
C {lab_pin.sym} 1420 -770 0 0 {name=l35 lab=bias_n}
C {lab_pin.sym} 1420 -800 0 0 {name=l36 lab=vss}
T {as N7} 1430 -760 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -650 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -680 0 0 {name=l37 lab=bias_n}
C {lab_pin.sym} 1380 -650 0 0 {name=l38 lab=trim5}
C {lab_pin.sym} 1420 -620 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -650 0 0 {name=l40 lab=vss}
T {as N8} 1430 -610 0 0 0.15 0.15 {}
T {The cascode sources swing each cycle and kick the unit gates. The decaps hold
the kick to a few mV, which keeps the top codes in step.} 1660 -900 0 0 0.15 0.15 {}
C {capa.sym} 1700 -750 0 0 {name=C1 value="\{20f*cap_scale\}" m=1}
C {lab_pin.sym} 1700 -780 0 0 {name=l41 lab=bias_p}
C {lab_pin.sym} 1700 -720 0 0 {name=l42 lab=vss}
C {capa.sym} 1900 -750 0 0 {name=C2 value="\{20f*cap_scale\}" m=1}
C {lab_pin.sym} 1900 -780 0 0 {name=l43 lab=bias_n}
C {lab_pin.sym} 1900 -720 0 0 {name=l44 lab=vss}
T {cascodes} 2160 -890 0 0 0.2 0.2 {}
C {nfet.sym} 2200 -800 0 0 {name=N11 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2220 -830 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 2180 -800 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2220 -770 0 0 {name=l47 lab=casc_p}
C {lab_pin.sym} 2220 -800 0 0 {name=l48 lab=vss}
T {up to 90 uA at ff_cold; only its drain loads xp} 2230 -760 0 0 0.15 0.15 {}
C {nfet.sym} 2500 -800 0 0 {name=N12 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2520 -830 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 2480 -800 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 2520 -770 0 0 {name=l51 lab=casc_n}
C {lab_pin.sym} 2520 -800 0 0 {name=l52 lab=vss}
T {as N11} 2530 -760 0 0 0.15 0.15 {}
T {Two vbn units always flow on each side. Without them the idle cascode source floats
higher than the working one and the first step comes out 1.7 times too large.} 2160 -700 0 0 0.15 0.15 {}
C {nfet.sym} 2200 -600 0 0 {name=N13[2:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2220 -630 0 0 {name=l53 lab=casc_p,bleed_p1,bleed_p2}
C {lab_pin.sym} 2180 -600 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 2220 -570 0 0 {name=l55 lab=bleed_p1,bleed_p2,vss}
C {lab_pin.sym} 2220 -600 0 0 {name=l56 lab=vss}
T {bleed, 3.3 uA} 2230 -560 0 0 0.15 0.15 {}
C {nfet.sym} 2500 -600 0 0 {name=N14[2:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 -630 0 0 {name=l57 lab=casc_n,bleed_n1,bleed_n2}
C {lab_pin.sym} 2480 -600 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 2520 -570 0 0 {name=l59 lab=bleed_n1,bleed_n2,vss}
C {lab_pin.sym} 2520 -600 0 0 {name=l60 lab=vss}
T {as N13} 2530 -560 0 0 0.15 0.15 {}
T {Unit: 1 fin, three in series, a third of the reference (2 uA at tt).
Three in series keep the unit near the vbn current density, so its mismatch stays moderate.} 160 -530 0 0 0.15 0.15 {}
T {xp side, bit k: switch, then 2^k fins three high} 160 -450 0 0 0.2 0.2 {}
C {nfet.sym} 200 -400 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -430 0 0 {name=l61 lab=casc_p}
C {lab_pin.sym} 180 -400 0 0 {name=l62 lab=trim0}
C {lab_pin.sym} 220 -370 0 0 {name=l63 lab=p0_0}
C {lab_pin.sym} 220 -400 0 0 {name=l64 lab=vss}
T {1 unit} 230 -360 0 0 0.15 0.15 {}
C {nfet.sym} 200 -250 0 0 {name=N25[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -280 0 0 {name=l65 lab=p0_0,p0_1,p0_2}
C {lab_pin.sym} 180 -250 0 0 {name=l66 lab=bias_p}
C {lab_pin.sym} 220 -220 0 0 {name=l67 lab=p0_1,p0_2,vss}
C {lab_pin.sym} 220 -250 0 0 {name=l68 lab=vss}
T {1 unit} 230 -210 0 0 0.15 0.15 {}
C {nfet.sym} 500 -400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -430 0 0 {name=l69 lab=casc_p}
C {lab_pin.sym} 480 -400 0 0 {name=l70 lab=trim1}
C {lab_pin.sym} 520 -370 0 0 {name=l71 lab=p1_0}
C {lab_pin.sym} 520 -400 0 0 {name=l72 lab=vss}
T {2 units} 530 -360 0 0 0.15 0.15 {}
C {nfet.sym} 500 -250 0 0 {name=N26[2:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -280 0 0 {name=l73 lab=p1_0,p1_1,p1_2}
C {lab_pin.sym} 480 -250 0 0 {name=l74 lab=bias_p}
C {lab_pin.sym} 520 -220 0 0 {name=l75 lab=p1_1,p1_2,vss}
C {lab_pin.sym} 520 -250 0 0 {name=l76 lab=vss}
T {2 units} 530 -210 0 0 0.15 0.15 {}
C {nfet.sym} 800 -400 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -430 0 0 {name=l77 lab=casc_p}
C {lab_pin.sym} 780 -400 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 820 -370 0 0 {name=l79 lab=p2_0}
C {lab_pin.sym} 820 -400 0 0 {name=l80 lab=vss}
T {4 units} 830 -360 0 0 0.15 0.15 {}
C {nfet.sym} 800 -250 0 0 {name=N27[2:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -280 0 0 {name=l81 lab=p2_0,p2_1,p2_2}
C {lab_pin.sym} 780 -250 0 0 {name=l82 lab=bias_p}
C {lab_pin.sym} 820 -220 0 0 {name=l83 lab=p2_1,p2_2,vss}
C {lab_pin.sym} 820 -250 0 0 {name=l84 lab=vss}
T {4 units} 830 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -400 0 0 {name=N18 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 -430 0 0 {name=l85 lab=casc_p}
C {lab_pin.sym} 1080 -400 0 0 {name=l86 lab=trim3}
C {lab_pin.sym} 1120 -370 0 0 {name=l87 lab=p3_0}
C {lab_pin.sym} 1120 -400 0 0 {name=l88 lab=vss}
T {8 units} 1130 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -250 0 0 {name=N28[2:0] model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 -280 0 0 {name=l89 lab=p3_0,p3_1,p3_2}
C {lab_pin.sym} 1080 -250 0 0 {name=l90 lab=bias_p}
C {lab_pin.sym} 1120 -220 0 0 {name=l91 lab=p3_1,p3_2,vss}
C {lab_pin.sym} 1120 -250 0 0 {name=l92 lab=vss}
T {8 units} 1130 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -400 0 0 {name=N19 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 -430 0 0 {name=l93 lab=casc_p}
C {lab_pin.sym} 1380 -400 0 0 {name=l94 lab=trim4}
C {lab_pin.sym} 1420 -370 0 0 {name=l95 lab=p4_0}
C {lab_pin.sym} 1420 -400 0 0 {name=l96 lab=vss}
T {16 units} 1430 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -250 0 0 {name=N29[2:0] model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 -280 0 0 {name=l97 lab=p4_0,p4_1,p4_2}
C {lab_pin.sym} 1380 -250 0 0 {name=l98 lab=bias_p}
C {lab_pin.sym} 1420 -220 0 0 {name=l99 lab=p4_1,p4_2,vss}
C {lab_pin.sym} 1420 -250 0 0 {name=l100 lab=vss}
T {16 units} 1430 -210 0 0 0.15 0.15 {}
T {xn side, the same} 1660 -450 0 0 0.2 0.2 {}
C {nfet.sym} 1700 -400 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1720 -430 0 0 {name=l101 lab=casc_n}
C {lab_pin.sym} 1680 -400 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 1720 -370 0 0 {name=l103 lab=n0_0}
C {lab_pin.sym} 1720 -400 0 0 {name=l104 lab=vss}
T {as N15} 1730 -360 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -250 0 0 {name=N30[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1720 -280 0 0 {name=l105 lab=n0_0,n0_1,n0_2}
C {lab_pin.sym} 1680 -250 0 0 {name=l106 lab=bias_n}
C {lab_pin.sym} 1720 -220 0 0 {name=l107 lab=n0_1,n0_2,vss}
C {lab_pin.sym} 1720 -250 0 0 {name=l108 lab=vss}
T {as N25} 1730 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -400 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -430 0 0 {name=l109 lab=casc_n}
C {lab_pin.sym} 1980 -400 0 0 {name=l110 lab=trim1}
C {lab_pin.sym} 2020 -370 0 0 {name=l111 lab=n1_0}
C {lab_pin.sym} 2020 -400 0 0 {name=l112 lab=vss}
T {as N16} 2030 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -250 0 0 {name=N31[2:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -280 0 0 {name=l113 lab=n1_0,n1_1,n1_2}
C {lab_pin.sym} 1980 -250 0 0 {name=l114 lab=bias_n}
C {lab_pin.sym} 2020 -220 0 0 {name=l115 lab=n1_1,n1_2,vss}
C {lab_pin.sym} 2020 -250 0 0 {name=l116 lab=vss}
T {as N26} 2030 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2300 -400 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 -430 0 0 {name=l117 lab=casc_n}
C {lab_pin.sym} 2280 -400 0 0 {name=l118 lab=trim2}
C {lab_pin.sym} 2320 -370 0 0 {name=l119 lab=n2_0}
C {lab_pin.sym} 2320 -400 0 0 {name=l120 lab=vss}
T {as N17} 2330 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2300 -250 0 0 {name=N32[2:0] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2320 -280 0 0 {name=l121 lab=n2_0,n2_1,n2_2}
C {lab_pin.sym} 2280 -250 0 0 {name=l122 lab=bias_n}
C {lab_pin.sym} 2320 -220 0 0 {name=l123 lab=n2_1,n2_2,vss}
C {lab_pin.sym} 2320 -250 0 0 {name=l124 lab=vss}
T {as N27} 2330 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2600 -400 0 0 {name=N23 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2620 -430 0 0 {name=l125 lab=casc_n}
C {lab_pin.sym} 2580 -400 0 0 {name=l126 lab=trim3}
C {lab_pin.sym} 2620 -370 0 0 {name=l127 lab=n3_0}
C {lab_pin.sym} 2620 -400 0 0 {name=l128 lab=vss}
T {as N18} 2630 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2600 -250 0 0 {name=N33[2:0] model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2620 -280 0 0 {name=l129 lab=n3_0,n3_1,n3_2}
C {lab_pin.sym} 2580 -250 0 0 {name=l130 lab=bias_n}
C {lab_pin.sym} 2620 -220 0 0 {name=l131 lab=n3_1,n3_2,vss}
C {lab_pin.sym} 2620 -250 0 0 {name=l132 lab=vss}
T {as N28} 2630 -210 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -400 0 0 {name=N24 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2920 -430 0 0 {name=l133 lab=casc_n}
C {lab_pin.sym} 2880 -400 0 0 {name=l134 lab=trim4}
C {lab_pin.sym} 2920 -370 0 0 {name=l135 lab=n4_0}
C {lab_pin.sym} 2920 -400 0 0 {name=l136 lab=vss}
T {as N19} 2930 -360 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -250 0 0 {name=N34[2:0] model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2920 -280 0 0 {name=l137 lab=n4_0,n4_1,n4_2}
C {lab_pin.sym} 2880 -250 0 0 {name=l138 lab=bias_n}
C {lab_pin.sym} 2920 -220 0 0 {name=l139 lab=n4_1,n4_2,vss}
C {lab_pin.sym} 2920 -250 0 0 {name=l140 lab=vss}
T {as N29} 2930 -210 0 0 0.15 0.15 {}
T {wire load} 160 -90 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C3[9:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l141 lab=sign_b,ref,ref_1,ref_2,ref_3,ref_4,ref_5,ref_6,ref_7,bias}
C {lab_pin.sym} 200 30 0 0 {name=l142 lab=vss}
C {capa.sym} 400 0 0 0 {name=C4[9:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l143 lab=bias_1,bias_2,bias_p,bias_n,casc_p,casc_n,bleed_p1,bleed_p2,bleed_n1,bleed_n2}
C {lab_pin.sym} 400 30 0 0 {name=l144 lab=vss}
C {capa.sym} 600 0 0 0 {name=C5[14:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l145 lab=p0_0,p0_1,p0_2,p1_0,p1_1,p1_2,p2_0,p2_1,p2_2,p3_0,p3_1,p3_2,p4_0,p4_1,p4_2}
C {lab_pin.sym} 600 30 0 0 {name=l146 lab=vss}
C {capa.sym} 800 0 0 0 {name=C6[14:0] value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l147 lab=n0_0,n0_1,n0_2,n1_0,n1_1,n1_2,n2_0,n2_1,n2_2,n3_0,n3_1,n3_2,n4_0,n4_1,n4_2}
C {lab_pin.sym} 800 30 0 0 {name=l148 lab=vss}
