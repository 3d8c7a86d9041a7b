v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=inp}
C {iopin.sym} -400 -550 0 1 {name=p2 lab=inn}
C {iopin.sym} -400 -500 0 1 {name=p3 lab=clk}
C {iopin.sym} -400 -450 0 1 {name=p4 lab=q}
C {iopin.sym} -400 -400 0 1 {name=p5 lab=qb}
C {iopin.sym} -400 -350 0 1 {name=p6 lab=xp}
C {iopin.sym} -400 -300 0 1 {name=p7 lab=xn}
C {iopin.sym} -400 -250 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 -200 0 1 {name=p9 lab=vss}
T {xp is the drain under inp, so q = 1 pulls xp low first} -400 -680 0 0 0.2 0.2 {}
T {latch PMOS} 160 -690 0 0 0.2 0.2 {}
C {pfet.sym} 200 -600 0 0 {name=N6 model=pmos_lvt l=20n nfin=6}
T {restores the winning side; larger slows outn} 230 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -630 0 0 {name=l1 lab=outn}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 220 -570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -600 0 0 {name=l4 lab=vdd}
C {pfet.sym} 500 -600 0 0 {name=N7 model=pmos_lvt l=20n nfin=6}
T {as N6} 530 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -630 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 480 -600 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 520 -570 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 -600 0 0 {name=l8 lab=vdd}
T {output reset} 760 -690 0 0 0.2 0.2 {}
C {pfet.sym} 800 -600 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
T {resets outn within half a cycle} 830 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -630 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 780 -600 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 820 -570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l12 lab=vdd}
C {pfet.sym} 1100 -600 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
T {as N8} 1130 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -630 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1080 -600 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1120 -570 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1120 -600 0 0 {name=l16 lab=vdd}
T {integration node reset} 1360 -690 0 0 0.2 0.2 {}
C {pfet.sym} 1400 -600 0 0 {name=N10 model=pmos_lvt l=20n nfin=16}
T {wide, so trim current drops little across it} 1430 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -630 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 1380 -600 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1420 -570 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 -600 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1700 -600 0 0 {name=N11 model=pmos_lvt l=20n nfin=16}
T {as N10} 1730 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -630 0 0 {name=l21 lab=xn}
C {lab_pin.sym} 1680 -600 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1720 -570 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1720 -600 0 0 {name=l24 lab=vdd}
T {latch NMOS} 160 -490 0 0 0.2 0.2 {}
C {nfet.sym} 200 -400 0 0 {name=N4 model=nmos_lvt l=20n nfin=14}
T {regeneration, matched to the input pair} 230 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -430 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 180 -400 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 220 -370 0 0 {name=l27 lab=xp}
C {lab_pin.sym} 220 -400 0 0 {name=l28 lab=vss}
C {nfet.sym} 500 -400 0 0 {name=N5 model=nmos_lvt l=20n nfin=14}
T {as N4} 530 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -430 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 480 -400 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 520 -370 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 520 -400 0 0 {name=l32 lab=vss}
T {input pair} 160 -290 0 0 0.2 0.2 {}
C {nfet.sym} 200 -200 0 0 {name=N1 model=nmos_lvt l=20n nfin=14}
T {14 fins: pair offset 7.6 mV sigma} 230 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -230 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 220 -170 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l36 lab=vss}
C {nfet.sym} 500 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=14}
T {as N1} 530 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -230 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 520 -170 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 520 -200 0 0 {name=l40 lab=vss}
T {clocked tail} 310 -90 0 0 0.2 0.2 {}
C {nfet.sym} 350 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=28}
T {twice the pair, so its sources fall fast} 380 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 370 -30 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 330 0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 370 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 370 0 0 0 {name=l44 lab=vss}
T {SR latch, q side} 1960 -690 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -600 0 0 {name=N12 model=pmos_lvt l=20n nfin=12}
T {12 fins: lifts q into the tap pair and deserialiser, less load on outn than 14} 2030 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -630 0 0 {name=l45 lab=q}
C {lab_pin.sym} 1980 -600 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 2020 -570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 -600 0 0 {name=l48 lab=vdd}
C {pfet.sym} 2300 -600 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
T {keeper only, holds q through reset} 2330 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -630 0 0 {name=l49 lab=q}
C {lab_pin.sym} 2280 -600 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 2320 -570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2320 -600 0 0 {name=l52 lab=vdd}
C {nfet.sym} 2000 -400 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
T {NAND stack, 1 fin: only holds q low through reset, N25 pulls it down} 2030 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -430 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1980 -400 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 2020 -370 0 0 {name=l55 lab=sq}
C {lab_pin.sym} 2020 -400 0 0 {name=l56 lab=vss}
C {nfet.sym} 2000 -200 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
T {as N14} 2030 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -230 0 0 {name=l57 lab=sq}
C {lab_pin.sym} 1980 -200 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 2020 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l60 lab=vss}
T {SR latch, qb side} 2560 -690 0 0 0.2 0.2 {}
C {pfet.sym} 2600 -600 0 0 {name=N16 model=pmos_lvt l=20n nfin=12}
T {as N12, for qb} 2630 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -630 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 2580 -600 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 2620 -570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2620 -600 0 0 {name=l64 lab=vdd}
C {pfet.sym} 2900 -600 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
T {as N13} 2930 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -630 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 2880 -600 0 0 {name=l66 lab=q}
C {lab_pin.sym} 2920 -570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2920 -600 0 0 {name=l68 lab=vdd}
C {nfet.sym} 2600 -400 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
T {as N14} 2630 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -430 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 2580 -400 0 0 {name=l70 lab=q}
C {lab_pin.sym} 2620 -370 0 0 {name=l71 lab=sqb}
C {lab_pin.sym} 2620 -400 0 0 {name=l72 lab=vss}
C {nfet.sym} 2600 -200 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {as N14} 2630 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -230 0 0 {name=l73 lab=sqb}
C {lab_pin.sym} 2580 -200 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 2620 -170 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2620 -200 0 0 {name=l76 lab=vss}
T {wire load} 160 110 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=C1 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 170 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 200 230 0 0 {name=l78 lab=vss}
C {capa.sym} 400 200 0 0 {name=C2 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 170 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 400 230 0 0 {name=l80 lab=vss}
C {capa.sym} 600 200 0 0 {name=C3 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 600 230 0 0 {name=l82 lab=vss}
C {capa.sym} 800 200 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 170 0 0 {name=l83 lab=sq}
C {lab_pin.sym} 800 230 0 0 {name=l84 lab=vss}
C {capa.sym} 1000 200 0 0 {name=C5 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l85 lab=sqb}
C {lab_pin.sym} 1000 230 0 0 {name=l86 lab=vss}
T {SR latch, direct drive} 3160 -690 0 0 0.2 0.2 {}
C {pfet.sym} 3200 -600 0 0 {name=N20 model=pmos_lvt l=20n nfin=5}
T {5 fins: outnb rises with outn's fall, in parallel with N12, so qb no longer waits for q} 3230 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -630 0 0 {name=l87 lab=outnb}
C {lab_pin.sym} 3180 -600 0 0 {name=l88 lab=outn}
C {lab_pin.sym} 3220 -570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3220 -600 0 0 {name=l90 lab=vdd}
C {nfet.sym} 3200 -400 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
T {only releases N24 through reset} 3230 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -430 0 0 {name=l91 lab=outnb}
C {lab_pin.sym} 3180 -400 0 0 {name=l92 lab=outn}
C {lab_pin.sym} 3220 -370 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 3220 -400 0 0 {name=l94 lab=vss}
C {pfet.sym} 3500 -600 0 0 {name=N22 model=pmos_lvt l=20n nfin=5}
T {as N20, for outp} 3530 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 -630 0 0 {name=l95 lab=outpb}
C {lab_pin.sym} 3480 -600 0 0 {name=l96 lab=outp}
C {lab_pin.sym} 3520 -570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3520 -600 0 0 {name=l98 lab=vdd}
C {nfet.sym} 3500 -400 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
T {as N21} 3530 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 -430 0 0 {name=l99 lab=outpb}
C {lab_pin.sym} 3480 -400 0 0 {name=l100 lab=outp}
C {lab_pin.sym} 3520 -370 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 3520 -400 0 0 {name=l102 lab=vss}
C {nfet.sym} 3800 -400 0 0 {name=N24 model=nmos_lvt l=20n nfin=12}
T {12 fins: pulls qb down while N12 lifts q, clock to output 45 to 36 ps at ss_hot} 3830 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 3820 -430 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 3780 -400 0 0 {name=l104 lab=outnb}
C {lab_pin.sym} 3820 -370 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 3820 -400 0 0 {name=l106 lab=vss}
C {nfet.sym} 4100 -400 0 0 {name=N25 model=nmos_lvt l=20n nfin=12}
T {as N24, for q} 4130 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 4120 -430 0 0 {name=l107 lab=q}
C {lab_pin.sym} 4080 -400 0 0 {name=l108 lab=outpb}
C {lab_pin.sym} 4120 -370 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 4120 -400 0 0 {name=l110 lab=vss}
C {capa.sym} 1200 200 0 0 {name=C6 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l111 lab=outnb}
C {lab_pin.sym} 1200 230 0 0 {name=l112 lab=vss}
C {capa.sym} 1400 200 0 0 {name=C7 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l113 lab=outpb}
C {lab_pin.sym} 1400 230 0 0 {name=l114 lab=vss}
