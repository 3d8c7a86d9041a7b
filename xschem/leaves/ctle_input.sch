v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=padp}
C {iopin.sym} 0 -360 0 1 {name=p2 lab=padn}
C {iopin.sym} 0 -320 0 1 {name=p3 lab=cinp}
C {iopin.sym} 0 -280 0 1 {name=p4 lab=cinn}
C {iopin.sym} 0 -240 0 1 {name=p5 lab=vcm}
C {iopin.sym} 0 -200 0 1 {name=p6 lab=cal_en}
C {iopin.sym} 0 -160 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 -120 0 1 {name=p8 lab=vss}
T {coupling and divider} 180 -480 0 0 0.3 0.3 {}
C {capa.sym} 200 -400 0 0 {name=C1 value="\{80f*cap_scale\}" m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l1 lab=padp}
C {lab_pin.sym} 200 -370 0 0 {name=l2 lab=coupledp}
C {capa.sym} 300 -400 0 0 {name=C2 value="\{80f*cap_scale\}" m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=padn}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=coupledn}
T {80 fF: with 125 fF and the CTLE load, -9.2 dB at 100 MHz} 180 -450 0 0 0.2 0.2 {}
C {capa.sym} 450 -400 0 0 {name=C3 value="\{125f*cap_scale\}" m=1}
C {lab_pin.sym} 450 -430 0 0 {name=l5 lab=coupledp}
C {lab_pin.sym} 450 -370 0 0 {name=l6 lab=vss}
C {capa.sym} 550 -400 0 0 {name=C4 value="\{125f*cap_scale\}" m=1}
C {lab_pin.sym} 550 -430 0 0 {name=l7 lab=coupledn}
C {lab_pin.sym} 550 -370 0 0 {name=l8 lab=vss}
T {divider shunt, keeps 400 mV at the pad under 150 mV at cin} 430 -450 0 0 0.2 0.2 {}
C {res.sym} 700 -400 0 0 {name=R1 value="\{800k*res_scale\}" m=1}
C {lab_pin.sym} 700 -430 0 0 {name=l9 lab=coupledp}
C {lab_pin.sym} 700 -370 0 0 {name=l10 lab=vcm}
C {res.sym} 800 -400 0 0 {name=R2 value="\{800k*res_scale\}" m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l11 lab=coupledn}
C {lab_pin.sym} 800 -370 0 0 {name=l12 lab=vcm}
T {bias 800 k on 230 fF, corner near 0.87 MHz: wander of PRBS7 from rest near 0.3 mV, where 200 k gave 1.5 mV} 680 -450 0 0 0.2 0.2 {}
T {series switches} 180 -260 0 0 0.3 0.3 {}
C {pfet.sym} 200 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 220 -180 0 0 {name=l13 lab=cinp}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=cal_en}
C {lab_pin.sym} 220 -120 0 0 {name=l15 lab=coupledp}
C {lab_pin.sym} 220 -150 0 0 {name=l16 lab=vdd}
C {pfet.sym} 400 -150 0 0 {name=N2 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=cinn}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=cal_en}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=coupledn}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=vdd}
T {pmos, 48 fins: about 190 ohm at a 0.55 V common mode, where an nmos has only 0.15 V of gate drive} 180 -230 0 0 0.2 0.2 {}
T {shunt on cal_en} 580 -260 0 0 0.3 0.3 {}
C {pfet.sym} 600 -150 0 0 {name=N3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=cinp}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=cal_enb}
C {lab_pin.sym} 620 -120 0 0 {name=l23 lab=cinn}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=vdd}
T {16 fins across the pair, shorts what the open switches let through} 580 -230 0 0 0.2 0.2 {}
C {pfet.sym} 800 -150 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 -180 0 0 {name=l25 lab=cinp}
C {lab_pin.sym} 780 -150 0 0 {name=l26 lab=cal_enb}
C {lab_pin.sym} 820 -120 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 820 -150 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1000 -150 0 0 {name=N5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 -180 0 0 {name=l29 lab=cinn}
C {lab_pin.sym} 980 -150 0 0 {name=l30 lab=cal_enb}
C {lab_pin.sym} 1020 -120 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 1020 -150 0 0 {name=l32 lab=vdd}
T {8 fins, hold the common mode at vcm} 780 -230 0 0 0.2 0.2 {}
T {cal_en complement} 180 -40 0 0 0.3 0.3 {}
C {pfet.sym} 200 50 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 20 0 0 {name=l33 lab=cal_enb}
C {lab_pin.sym} 180 50 0 0 {name=l34 lab=cal_en}
C {lab_pin.sym} 220 80 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 50 0 0 {name=l36 lab=vdd}
C {nfet.sym} 400 50 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 20 0 0 {name=l37 lab=cal_enb}
C {lab_pin.sym} 380 50 0 0 {name=l38 lab=cal_en}
C {lab_pin.sym} 420 80 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l40 lab=vss}
T {static, minimum size} 180 -10 0 0 0.2 0.2 {}
T {wire} 580 -40 0 0 0.3 0.3 {}
C {capa.sym} 600 50 0 0 {name=C5 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 20 0 0 {name=l41 lab=coupledp}
C {lab_pin.sym} 600 80 0 0 {name=l42 lab=vss}
C {capa.sym} 700 50 0 0 {name=C6 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 700 20 0 0 {name=l43 lab=coupledn}
C {lab_pin.sym} 700 80 0 0 {name=l44 lab=vss}
C {capa.sym} 800 50 0 0 {name=C7 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 20 0 0 {name=l45 lab=cal_enb}
C {lab_pin.sym} 800 80 0 0 {name=l46 lab=vss}
