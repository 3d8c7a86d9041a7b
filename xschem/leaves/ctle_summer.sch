v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=hpp}
C {iopin.sym} -200 -360 0 1 {name=p2 lab=hpn}
C {iopin.sym} -200 -320 0 1 {name=p3 lab=bfp}
C {iopin.sym} -200 -280 0 1 {name=p4 lab=bfn}
C {iopin.sym} -200 -240 0 1 {name=p5 lab=outp}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=outn}
C {iopin.sym} -200 -160 0 1 {name=p7 lab=mix0}
C {iopin.sym} -200 -120 0 1 {name=p8 lab=mix1}
C {iopin.sym} -200 -80 0 1 {name=p9 lab=mix2}
C {iopin.sym} -200 -40 0 1 {name=p10 lab=vbn}
C {iopin.sym} -200 0 0 1 {name=p11 lab=vdd}
C {iopin.sym} -200 40 0 1 {name=p12 lab=vss}
T {shared loads} 180 -580 0 0 0.3 0.3 {}
C {res.sym} 200 -500 0 0 {name=R1 value="\{470*res_scale\}" m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=outp}
C {res.sym} 300 -500 0 0 {name=R2 value="\{470*res_scale\}" m=1}
C {lab_pin.sym} 300 -530 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -470 0 0 {name=l4 lab=outn}
T {470 ohm drops 0.15 V at mix 0, eight buffer units, and 0.2 V at mix 7} 180 -550 0 0 0.2 0.2 {}
T {high-pass unit on mix0} 180 -300 0 0 0.3 0.3 {}
C {nfet.sym} 200 -200 0 0 {name=N1 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=hpp}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=tail_hp1}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=vss}
C {nfet.sym} 300 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=hpn}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=tail_hp1}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vss}
C {nfet.sym} 200 -60 0 0 {name=N3 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 220 -90 0 0 {name=l13 lab=tail_hp1}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=gate_hp1}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -60 0 0 {name=l16 lab=vss}
T {1.5 buffer units: 9 fins a side, tail of 24 fins for 120 uA, so each mix step raises the gain at 6.25 GHz} 180 -270 0 0 0.2 0.2 {}
T {high-pass units on mix1} 580 -300 0 0 0.3 0.3 {}
C {nfet.sym} 600 -200 0 0 {name=N4 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=hpp}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=tail_hp2}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vss}
C {nfet.sym} 700 -200 0 0 {name=N5 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 720 -230 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 680 -200 0 0 {name=l22 lab=hpn}
C {lab_pin.sym} 720 -170 0 0 {name=l23 lab=tail_hp2}
C {lab_pin.sym} 720 -200 0 0 {name=l24 lab=vss}
C {nfet.sym} 600 -60 0 0 {name=N6 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=tail_hp2}
C {lab_pin.sym} 580 -60 0 0 {name=l26 lab=gate_hp2}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 -60 0 0 {name=l28 lab=vss}
T {two units} 580 -270 0 0 0.2 0.2 {}
T {high-pass units on mix2} 980 -300 0 0 0.3 0.3 {}
C {nfet.sym} 1000 -200 0 0 {name=N7 model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 1020 -230 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=hpp}
C {lab_pin.sym} 1020 -170 0 0 {name=l31 lab=tail_hp4}
C {lab_pin.sym} 1020 -200 0 0 {name=l32 lab=vss}
C {nfet.sym} 1100 -200 0 0 {name=N8 model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 1120 -230 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1080 -200 0 0 {name=l34 lab=hpn}
C {lab_pin.sym} 1120 -170 0 0 {name=l35 lab=tail_hp4}
C {lab_pin.sym} 1120 -200 0 0 {name=l36 lab=vss}
C {nfet.sym} 1000 -60 0 0 {name=N9 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1020 -90 0 0 {name=l37 lab=tail_hp4}
C {lab_pin.sym} 980 -60 0 0 {name=l38 lab=gate_hp4}
C {lab_pin.sym} 1020 -30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -60 0 0 {name=l40 lab=vss}
T {four units} 980 -270 0 0 0.2 0.2 {}
T {high-pass dummy unit} 1380 -300 0 0 0.3 0.3 {}
C {nfet.sym} 1400 -200 0 0 {name=N10 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1420 -230 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1380 -200 0 0 {name=l42 lab=hpp}
C {lab_pin.sym} 1420 -170 0 0 {name=l43 lab=tail_hpd}
C {lab_pin.sym} 1420 -200 0 0 {name=l44 lab=vss}
C {nfet.sym} 1500 -200 0 0 {name=N11 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1520 -230 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=hpn}
C {lab_pin.sym} 1520 -170 0 0 {name=l47 lab=tail_hpd}
C {lab_pin.sym} 1520 -200 0 0 {name=l48 lab=vss}
C {nfet.sym} 1400 -60 0 0 {name=N12 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1420 -90 0 0 {name=l49 lab=tail_hpd}
C {lab_pin.sym} 1380 -60 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1420 -60 0 0 {name=l52 lab=vss}
T {never on, gives the high-pass path the load of eight of its units} 1380 -270 0 0 0.2 0.2 {}
T {buffer unit, always on} 180 60 0 0 0.3 0.3 {}
C {nfet.sym} 200 160 0 0 {name=N13 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 220 130 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 180 160 0 0 {name=l54 lab=bfp}
C {lab_pin.sym} 220 190 0 0 {name=l55 lab=tail_bf0}
C {lab_pin.sym} 220 160 0 0 {name=l56 lab=vss}
C {nfet.sym} 300 160 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 130 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 280 160 0 0 {name=l58 lab=bfn}
C {lab_pin.sym} 320 190 0 0 {name=l59 lab=tail_bf0}
C {lab_pin.sym} 320 160 0 0 {name=l60 lab=vss}
C {nfet.sym} 200 300 0 0 {name=N15 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 220 270 0 0 {name=l61 lab=tail_bf0}
C {lab_pin.sym} 180 300 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 220 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l64 lab=vss}
T {unit: 6 fins a side at 6.7 uA a fin for a gain near 1.7 with 8 units on, tail of 16 fins for 80 uA} 180 90 0 0 0.2 0.2 {}
T {buffer unit off on mix0} 580 60 0 0 0.3 0.3 {}
C {nfet.sym} 600 160 0 0 {name=N16 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 130 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 580 160 0 0 {name=l66 lab=bfp}
C {lab_pin.sym} 620 190 0 0 {name=l67 lab=tail_bf1}
C {lab_pin.sym} 620 160 0 0 {name=l68 lab=vss}
C {nfet.sym} 700 160 0 0 {name=N17 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 720 130 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 680 160 0 0 {name=l70 lab=bfn}
C {lab_pin.sym} 720 190 0 0 {name=l71 lab=tail_bf1}
C {lab_pin.sym} 720 160 0 0 {name=l72 lab=vss}
C {nfet.sym} 600 300 0 0 {name=N18 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 270 0 0 {name=l73 lab=tail_bf1}
C {lab_pin.sym} 580 300 0 0 {name=l74 lab=gate_bf1}
C {lab_pin.sym} 620 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l76 lab=vss}
T {one unit} 580 90 0 0 0.2 0.2 {}
T {buffer units off on mix1} 980 60 0 0 0.3 0.3 {}
C {nfet.sym} 1000 160 0 0 {name=N19 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1020 130 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 980 160 0 0 {name=l78 lab=bfp}
C {lab_pin.sym} 1020 190 0 0 {name=l79 lab=tail_bf2}
C {lab_pin.sym} 1020 160 0 0 {name=l80 lab=vss}
C {nfet.sym} 1100 160 0 0 {name=N20 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1120 130 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1080 160 0 0 {name=l82 lab=bfn}
C {lab_pin.sym} 1120 190 0 0 {name=l83 lab=tail_bf2}
C {lab_pin.sym} 1120 160 0 0 {name=l84 lab=vss}
C {nfet.sym} 1000 300 0 0 {name=N21 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1020 270 0 0 {name=l85 lab=tail_bf2}
C {lab_pin.sym} 980 300 0 0 {name=l86 lab=gate_bf2}
C {lab_pin.sym} 1020 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l88 lab=vss}
T {two units} 980 90 0 0 0.2 0.2 {}
T {buffer units off on mix2} 1380 60 0 0 0.3 0.3 {}
C {nfet.sym} 1400 160 0 0 {name=N22 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1420 130 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 1380 160 0 0 {name=l90 lab=bfp}
C {lab_pin.sym} 1420 190 0 0 {name=l91 lab=tail_bf4}
C {lab_pin.sym} 1420 160 0 0 {name=l92 lab=vss}
C {nfet.sym} 1500 160 0 0 {name=N23 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1520 130 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1480 160 0 0 {name=l94 lab=bfn}
C {lab_pin.sym} 1520 190 0 0 {name=l95 lab=tail_bf4}
C {lab_pin.sym} 1520 160 0 0 {name=l96 lab=vss}
C {nfet.sym} 1400 300 0 0 {name=N24 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1420 270 0 0 {name=l97 lab=tail_bf4}
C {lab_pin.sym} 1380 300 0 0 {name=l98 lab=gate_bf4}
C {lab_pin.sym} 1420 330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l100 lab=vss}
T {four units} 1380 90 0 0 0.2 0.2 {}
T {code complements} 180 420 0 0 0.3 0.3 {}
C {pfet.sym} 200 500 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 470 0 0 {name=l101 lab=mix0b}
C {lab_pin.sym} 180 500 0 0 {name=l102 lab=mix0}
C {lab_pin.sym} 220 530 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l104 lab=vdd}
C {nfet.sym} 300 500 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 470 0 0 {name=l105 lab=mix0b}
C {lab_pin.sym} 280 500 0 0 {name=l106 lab=mix0}
C {lab_pin.sym} 320 530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l108 lab=vss}
C {pfet.sym} 400 500 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 470 0 0 {name=l109 lab=mix1b}
C {lab_pin.sym} 380 500 0 0 {name=l110 lab=mix1}
C {lab_pin.sym} 420 530 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l112 lab=vdd}
C {nfet.sym} 500 500 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 470 0 0 {name=l113 lab=mix1b}
C {lab_pin.sym} 480 500 0 0 {name=l114 lab=mix1}
C {lab_pin.sym} 520 530 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l116 lab=vss}
C {pfet.sym} 600 500 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 470 0 0 {name=l117 lab=mix2b}
C {lab_pin.sym} 580 500 0 0 {name=l118 lab=mix2}
C {lab_pin.sym} 620 530 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 620 500 0 0 {name=l120 lab=vdd}
C {nfet.sym} 700 500 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 470 0 0 {name=l121 lab=mix2b}
C {lab_pin.sym} 680 500 0 0 {name=l122 lab=mix2}
C {lab_pin.sym} 720 530 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 720 500 0 0 {name=l124 lab=vss}
T {static, minimum size} 180 450 0 0 0.2 0.2 {}
T {tail gates: vbn when on, vss when off} 180 600 0 0 0.3 0.3 {}
C {nfet.sym} 200 700 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 670 0 0 {name=l125 lab=gate_hp1}
C {lab_pin.sym} 180 700 0 0 {name=l126 lab=mix0}
C {lab_pin.sym} 220 730 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 220 700 0 0 {name=l128 lab=vss}
C {nfet.sym} 300 700 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 670 0 0 {name=l129 lab=gate_hp1}
C {lab_pin.sym} 280 700 0 0 {name=l130 lab=mix0b}
C {lab_pin.sym} 320 730 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l132 lab=vss}
C {nfet.sym} 400 700 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 670 0 0 {name=l133 lab=gate_hp2}
C {lab_pin.sym} 380 700 0 0 {name=l134 lab=mix1}
C {lab_pin.sym} 420 730 0 0 {name=l135 lab=vbn}
C {lab_pin.sym} 420 700 0 0 {name=l136 lab=vss}
C {nfet.sym} 500 700 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 670 0 0 {name=l137 lab=gate_hp2}
C {lab_pin.sym} 480 700 0 0 {name=l138 lab=mix1b}
C {lab_pin.sym} 520 730 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 520 700 0 0 {name=l140 lab=vss}
C {nfet.sym} 600 700 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 670 0 0 {name=l141 lab=gate_hp4}
C {lab_pin.sym} 580 700 0 0 {name=l142 lab=mix2}
C {lab_pin.sym} 620 730 0 0 {name=l143 lab=vbn}
C {lab_pin.sym} 620 700 0 0 {name=l144 lab=vss}
C {nfet.sym} 700 700 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 670 0 0 {name=l145 lab=gate_hp4}
C {lab_pin.sym} 680 700 0 0 {name=l146 lab=mix2b}
C {lab_pin.sym} 720 730 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l148 lab=vss}
C {nfet.sym} 800 700 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 670 0 0 {name=l149 lab=gate_bf1}
C {lab_pin.sym} 780 700 0 0 {name=l150 lab=mix0b}
C {lab_pin.sym} 820 730 0 0 {name=l151 lab=vbn}
C {lab_pin.sym} 820 700 0 0 {name=l152 lab=vss}
C {nfet.sym} 900 700 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 670 0 0 {name=l153 lab=gate_bf1}
C {lab_pin.sym} 880 700 0 0 {name=l154 lab=mix0}
C {lab_pin.sym} 920 730 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 920 700 0 0 {name=l156 lab=vss}
C {nfet.sym} 1000 700 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 670 0 0 {name=l157 lab=gate_bf2}
C {lab_pin.sym} 980 700 0 0 {name=l158 lab=mix1b}
C {lab_pin.sym} 1020 730 0 0 {name=l159 lab=vbn}
C {lab_pin.sym} 1020 700 0 0 {name=l160 lab=vss}
C {nfet.sym} 1100 700 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 670 0 0 {name=l161 lab=gate_bf2}
C {lab_pin.sym} 1080 700 0 0 {name=l162 lab=mix1}
C {lab_pin.sym} 1120 730 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l164 lab=vss}
C {nfet.sym} 1200 700 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 670 0 0 {name=l165 lab=gate_bf4}
C {lab_pin.sym} 1180 700 0 0 {name=l166 lab=mix2b}
C {lab_pin.sym} 1220 730 0 0 {name=l167 lab=vbn}
C {lab_pin.sym} 1220 700 0 0 {name=l168 lab=vss}
C {nfet.sym} 1300 700 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 670 0 0 {name=l169 lab=gate_bf4}
C {lab_pin.sym} 1280 700 0 0 {name=l170 lab=mix2}
C {lab_pin.sym} 1320 730 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l172 lab=vss}
T {1 fin: the gates are static and draw no current} 180 630 0 0 0.2 0.2 {}
T {wire} 180 800 0 0 0.3 0.3 {}
C {capa.sym} 200 900 0 0 {name=C1 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 870 0 0 {name=l173 lab=tail_hp1}
C {lab_pin.sym} 200 930 0 0 {name=l174 lab=vss}
C {capa.sym} 260 900 0 0 {name=C2 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 260 870 0 0 {name=l175 lab=tail_hp2}
C {lab_pin.sym} 260 930 0 0 {name=l176 lab=vss}
C {capa.sym} 320 900 0 0 {name=C3 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 320 870 0 0 {name=l177 lab=tail_hp4}
C {lab_pin.sym} 320 930 0 0 {name=l178 lab=vss}
C {capa.sym} 380 900 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 380 870 0 0 {name=l179 lab=tail_hpd}
C {lab_pin.sym} 380 930 0 0 {name=l180 lab=vss}
C {capa.sym} 440 900 0 0 {name=C5 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 440 870 0 0 {name=l181 lab=tail_bf0}
C {lab_pin.sym} 440 930 0 0 {name=l182 lab=vss}
C {capa.sym} 500 900 0 0 {name=C6 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 500 870 0 0 {name=l183 lab=tail_bf1}
C {lab_pin.sym} 500 930 0 0 {name=l184 lab=vss}
C {capa.sym} 560 900 0 0 {name=C7 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 560 870 0 0 {name=l185 lab=tail_bf2}
C {lab_pin.sym} 560 930 0 0 {name=l186 lab=vss}
C {capa.sym} 620 900 0 0 {name=C8 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 620 870 0 0 {name=l187 lab=tail_bf4}
C {lab_pin.sym} 620 930 0 0 {name=l188 lab=vss}
C {capa.sym} 680 900 0 0 {name=C9 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 680 870 0 0 {name=l189 lab=gate_hp1}
C {lab_pin.sym} 680 930 0 0 {name=l190 lab=vss}
C {capa.sym} 740 900 0 0 {name=C10 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 740 870 0 0 {name=l191 lab=gate_hp2}
C {lab_pin.sym} 740 930 0 0 {name=l192 lab=vss}
C {capa.sym} 800 900 0 0 {name=C11 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 870 0 0 {name=l193 lab=gate_hp4}
C {lab_pin.sym} 800 930 0 0 {name=l194 lab=vss}
C {capa.sym} 860 900 0 0 {name=C12 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 860 870 0 0 {name=l195 lab=gate_bf1}
C {lab_pin.sym} 860 930 0 0 {name=l196 lab=vss}
C {capa.sym} 920 900 0 0 {name=C13 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 920 870 0 0 {name=l197 lab=gate_bf2}
C {lab_pin.sym} 920 930 0 0 {name=l198 lab=vss}
C {capa.sym} 980 900 0 0 {name=C14 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 980 870 0 0 {name=l199 lab=gate_bf4}
C {lab_pin.sym} 980 930 0 0 {name=l200 lab=vss}
C {capa.sym} 1040 900 0 0 {name=C15 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1040 870 0 0 {name=l201 lab=mix0b}
C {lab_pin.sym} 1040 930 0 0 {name=l202 lab=vss}
C {capa.sym} 1100 900 0 0 {name=C16 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1100 870 0 0 {name=l203 lab=mix1b}
C {lab_pin.sym} 1100 930 0 0 {name=l204 lab=vss}
C {capa.sym} 1160 900 0 0 {name=C17 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1160 870 0 0 {name=l205 lab=mix2b}
C {lab_pin.sym} 1160 930 0 0 {name=l206 lab=vss}
