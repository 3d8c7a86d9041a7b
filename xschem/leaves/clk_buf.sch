v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 1 {name=p1 lab=ckp}
C {iopin.sym} -400 -750 0 1 {name=p2 lab=ckn}
C {iopin.sym} -400 -700 0 1 {name=p3 lab=ck_i}
C {iopin.sym} -400 -650 0 1 {name=p4 lab=ck_ib}
C {iopin.sym} -400 -600 0 1 {name=p5 lab=dck_i}
C {iopin.sym} -400 -550 0 1 {name=p6 lab=dck_ib}
C {iopin.sym} -400 -500 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 -450 0 1 {name=p8 lab=vss}
T {I and IB chains are identical with identical loads, so duty and skew errors come only from the inputs.} 0 -1050 0 0 0.25 0.25 {}
T {Each slicer chain has four stages, so that a 22-fin last stage gives 15 ps edges at ss_hot behind a taper from the 2-fin input.} 0 -1000 0 0 0.25 0.25 {}
T {The deserialiser chains are separate and four stages longer, so their edges land about 20 ps after the slicer edges at tt, near the middle of the slicer output's valid window.} 0 -950 0 0 0.25 0.25 {}
T {slicer clock I} -100 -900 0 0 0.2 0.2 {}
C {pfet.sym} 0 -800 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -830 0 1 {name=l lab=a1}
C {lab_pin.sym} -20 -800 0 0 {name=l lab=ckp}
C {lab_pin.sym} 20 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l lab=vdd}
T {2 fins, light load on ckp} -30 -870 0 0 0.15 0.15 {}
C {nfet.sym} 0 -600 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -630 0 1 {name=l lab=a1}
C {lab_pin.sym} -20 -600 0 0 {name=l lab=ckp}
C {lab_pin.sym} 20 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l lab=vss}
T {2 fins, as the pull-up} -30 -670 0 0 0.15 0.15 {}
C {pfet.sym} 200 -800 0 0 {name=N3 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 -830 0 1 {name=l lab=a2}
C {lab_pin.sym} 180 -800 0 0 {name=l lab=a1}
C {lab_pin.sym} 220 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 -800 0 1 {name=l lab=vdd}
T {5 fins, taper} 170 -870 0 0 0.15 0.15 {}
C {nfet.sym} 200 -600 0 0 {name=N4 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 -630 0 1 {name=l lab=a2}
C {lab_pin.sym} 180 -600 0 0 {name=l lab=a1}
C {lab_pin.sym} 220 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l lab=vss}
T {5 fins, as the pull-up} 170 -670 0 0 0.15 0.15 {}
C {pfet.sym} 400 -800 0 0 {name=N5 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 420 -830 0 1 {name=l lab=a3}
C {lab_pin.sym} 380 -800 0 0 {name=l lab=a2}
C {lab_pin.sym} 420 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -800 0 1 {name=l lab=vdd}
T {10 fins, taper} 370 -870 0 0 0.15 0.15 {}
C {nfet.sym} 400 -600 0 0 {name=N6 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 420 -630 0 1 {name=l lab=a3}
C {lab_pin.sym} 380 -600 0 0 {name=l lab=a2}
C {lab_pin.sym} 420 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=l lab=vss}
T {10 fins, as the pull-up} 370 -670 0 0 0.15 0.15 {}
C {pfet.sym} 600 -800 0 0 {name=N7 model=pmos_lvt l=20n nfin=22}
C {lab_pin.sym} 620 -830 0 1 {name=l lab=ck_i}
C {lab_pin.sym} 580 -800 0 0 {name=l lab=a3}
C {lab_pin.sym} 620 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 620 -800 0 1 {name=l lab=vdd}
T {22 fins: two slicers and wire, 15 ps edges at ss_hot} 570 -870 0 0 0.15 0.15 {}
C {nfet.sym} 600 -600 0 0 {name=N8 model=nmos_lvt l=20n nfin=22}
C {lab_pin.sym} 620 -630 0 1 {name=l lab=ck_i}
C {lab_pin.sym} 580 -600 0 0 {name=l lab=a3}
C {lab_pin.sym} 620 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 620 -600 0 1 {name=l lab=vss}
T {22 fins, as the pull-up} 570 -670 0 0 0.15 0.15 {}
T {slicer clock IB} 900 -900 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -800 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -830 0 1 {name=l lab=b1}
C {lab_pin.sym} 980 -800 0 0 {name=l lab=ckn}
C {lab_pin.sym} 1020 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 -800 0 1 {name=l lab=vdd}
T {as I} 970 -870 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -600 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -630 0 1 {name=l lab=b1}
C {lab_pin.sym} 980 -600 0 0 {name=l lab=ckn}
C {lab_pin.sym} 1020 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 -600 0 1 {name=l lab=vss}
T {as I} 970 -670 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -800 0 0 {name=N11 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1220 -830 0 1 {name=l lab=b2}
C {lab_pin.sym} 1180 -800 0 0 {name=l lab=b1}
C {lab_pin.sym} 1220 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 -800 0 1 {name=l lab=vdd}
T {as I} 1170 -870 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -600 0 0 {name=N12 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1220 -630 0 1 {name=l lab=b2}
C {lab_pin.sym} 1180 -600 0 0 {name=l lab=b1}
C {lab_pin.sym} 1220 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 -600 0 1 {name=l lab=vss}
T {as I} 1170 -670 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -800 0 0 {name=N13 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1420 -830 0 1 {name=l lab=b3}
C {lab_pin.sym} 1380 -800 0 0 {name=l lab=b2}
C {lab_pin.sym} 1420 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1420 -800 0 1 {name=l lab=vdd}
T {as I} 1370 -870 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -600 0 0 {name=N14 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1420 -630 0 1 {name=l lab=b3}
C {lab_pin.sym} 1380 -600 0 0 {name=l lab=b2}
C {lab_pin.sym} 1420 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 1420 -600 0 1 {name=l lab=vss}
T {as I} 1370 -670 0 0 0.15 0.15 {}
C {pfet.sym} 1600 -800 0 0 {name=N15 model=pmos_lvt l=20n nfin=22}
C {lab_pin.sym} 1620 -830 0 1 {name=l lab=ck_ib}
C {lab_pin.sym} 1580 -800 0 0 {name=l lab=b3}
C {lab_pin.sym} 1620 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 -800 0 1 {name=l lab=vdd}
T {as I} 1570 -870 0 0 0.15 0.15 {}
C {nfet.sym} 1600 -600 0 0 {name=N16 model=nmos_lvt l=20n nfin=22}
C {lab_pin.sym} 1620 -630 0 1 {name=l lab=ck_ib}
C {lab_pin.sym} 1580 -600 0 0 {name=l lab=b3}
C {lab_pin.sym} 1620 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 -600 0 1 {name=l lab=vss}
T {as I} 1570 -670 0 0 0.15 0.15 {}
T {deserialiser clock I: Q register and divider, about 6 fF} -100 -500 0 0 0.2 0.2 {}
C {pfet.sym} 0 -400 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -430 0 1 {name=l lab=c1}
C {lab_pin.sym} -20 -400 0 0 {name=l lab=ckp}
C {lab_pin.sym} 20 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l lab=vdd}
T {min, delay stage} -30 -470 0 0 0.15 0.15 {}
C {nfet.sym} 0 -200 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -230 0 1 {name=l lab=c1}
C {lab_pin.sym} -20 -200 0 0 {name=l lab=ckp}
C {lab_pin.sym} 20 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l lab=vss}
T {min, delay stage} -30 -270 0 0 0.15 0.15 {}
C {pfet.sym} 200 -400 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -430 0 1 {name=l lab=c2}
C {lab_pin.sym} 180 -400 0 0 {name=l lab=c1}
C {lab_pin.sym} 220 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l lab=vdd}
T {min, delay stage} 170 -470 0 0 0.15 0.15 {}
C {nfet.sym} 200 -200 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -230 0 1 {name=l lab=c2}
C {lab_pin.sym} 180 -200 0 0 {name=l lab=c1}
C {lab_pin.sym} 220 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l lab=vss}
T {min, delay stage} 170 -270 0 0 0.15 0.15 {}
C {pfet.sym} 400 -400 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -430 0 1 {name=l lab=c3}
C {lab_pin.sym} 380 -400 0 0 {name=l lab=c2}
C {lab_pin.sym} 420 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l lab=vdd}
T {min, delay stage} 370 -470 0 0 0.15 0.15 {}
C {nfet.sym} 400 -200 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -230 0 1 {name=l lab=c3}
C {lab_pin.sym} 380 -200 0 0 {name=l lab=c2}
C {lab_pin.sym} 420 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l lab=vss}
T {min, delay stage} 370 -270 0 0 0.15 0.15 {}
C {pfet.sym} 600 -400 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -430 0 1 {name=l lab=c4}
C {lab_pin.sym} 580 -400 0 0 {name=l lab=c3}
C {lab_pin.sym} 620 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l lab=vdd}
T {min, delay stage} 570 -470 0 0 0.15 0.15 {}
C {nfet.sym} 600 -200 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -230 0 1 {name=l lab=c4}
C {lab_pin.sym} 580 -200 0 0 {name=l lab=c3}
C {lab_pin.sym} 620 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l lab=vss}
T {min, delay stage} 570 -270 0 0 0.15 0.15 {}
C {pfet.sym} 800 -400 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -430 0 1 {name=l lab=c5}
C {lab_pin.sym} 780 -400 0 0 {name=l lab=c4}
C {lab_pin.sym} 820 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l lab=vdd}
T {2 fins, taper} 770 -470 0 0 0.15 0.15 {}
C {nfet.sym} 800 -200 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -230 0 1 {name=l lab=c5}
C {lab_pin.sym} 780 -200 0 0 {name=l lab=c4}
C {lab_pin.sym} 820 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l lab=vss}
T {2 fins, taper} 770 -270 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -400 0 0 {name=N27 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -430 0 1 {name=l lab=c6}
C {lab_pin.sym} 980 -400 0 0 {name=l lab=c5}
C {lab_pin.sym} 1020 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l lab=vdd}
T {3 fins, taper} 970 -470 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -200 0 0 {name=N28 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -230 0 1 {name=l lab=c6}
C {lab_pin.sym} 980 -200 0 0 {name=l lab=c5}
C {lab_pin.sym} 1020 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l lab=vss}
T {3 fins, taper} 970 -270 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -400 0 0 {name=N29 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 -430 0 1 {name=l lab=c7}
C {lab_pin.sym} 1180 -400 0 0 {name=l lab=c6}
C {lab_pin.sym} 1220 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l lab=vdd}
T {6 fins, taper} 1170 -470 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -200 0 0 {name=N30 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 -230 0 1 {name=l lab=c7}
C {lab_pin.sym} 1180 -200 0 0 {name=l lab=c6}
C {lab_pin.sym} 1220 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l lab=vss}
T {6 fins, taper} 1170 -270 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -400 0 0 {name=N31 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1420 -430 0 1 {name=l lab=dck_i}
C {lab_pin.sym} 1380 -400 0 0 {name=l lab=c7}
C {lab_pin.sym} 1420 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l lab=vdd}
T {14 fins: 6 fF, sized with the load so dck_i and dck_ib match} 1370 -470 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -200 0 0 {name=N32 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1420 -230 0 1 {name=l lab=dck_i}
C {lab_pin.sym} 1380 -200 0 0 {name=l lab=c7}
C {lab_pin.sym} 1420 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l lab=vss}
T {14 fins, as the pull-up} 1370 -270 0 0 0.15 0.15 {}
T {deserialiser clock IB: I and E registers and divider, about 11 fF} -100 -100 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l lab=ckn}
C {lab_pin.sym} 20 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l lab=vdd}
T {min, delay stage} -30 -70 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l lab=ckn}
C {lab_pin.sym} 20 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l lab=vss}
T {min, delay stage} -30 130 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=N35 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 1 {name=l lab=d2}
C {lab_pin.sym} 180 0 0 0 {name=l lab=d1}
C {lab_pin.sym} 220 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l lab=vdd}
T {min, delay stage} 170 -70 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 170 0 1 {name=l lab=d2}
C {lab_pin.sym} 180 200 0 0 {name=l lab=d1}
C {lab_pin.sym} 220 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l lab=vss}
T {min, delay stage} 170 130 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 1 {name=l lab=d3}
C {lab_pin.sym} 380 0 0 0 {name=l lab=d2}
C {lab_pin.sym} 420 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l lab=vdd}
T {min, delay stage} 370 -70 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 1 {name=l lab=d3}
C {lab_pin.sym} 380 200 0 0 {name=l lab=d2}
C {lab_pin.sym} 420 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l lab=vss}
T {min, delay stage} 370 130 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l lab=d4}
C {lab_pin.sym} 580 0 0 0 {name=l lab=d3}
C {lab_pin.sym} 620 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l lab=vdd}
T {min, delay stage} 570 -70 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 1 {name=l lab=d4}
C {lab_pin.sym} 580 200 0 0 {name=l lab=d3}
C {lab_pin.sym} 620 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l lab=vss}
T {min, delay stage} 570 130 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l lab=d5}
C {lab_pin.sym} 780 0 0 0 {name=l lab=d4}
C {lab_pin.sym} 820 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l lab=vdd}
T {2 fins, taper} 770 -70 0 0 0.15 0.15 {}
C {nfet.sym} 800 200 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l lab=d5}
C {lab_pin.sym} 780 200 0 0 {name=l lab=d4}
C {lab_pin.sym} 820 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l lab=vss}
T {2 fins, taper} 770 130 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=N43 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -30 0 1 {name=l lab=d6}
C {lab_pin.sym} 980 0 0 0 {name=l lab=d5}
C {lab_pin.sym} 1020 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l lab=vdd}
T {3 fins, taper} 970 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1000 200 0 0 {name=N44 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 170 0 1 {name=l lab=d6}
C {lab_pin.sym} 980 200 0 0 {name=l lab=d5}
C {lab_pin.sym} 1020 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l lab=vss}
T {3 fins, taper} 970 130 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=N45 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 -30 0 1 {name=l lab=d7}
C {lab_pin.sym} 1180 0 0 0 {name=l lab=d6}
C {lab_pin.sym} 1220 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l lab=vdd}
T {6 fins, taper} 1170 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=N46 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 170 0 1 {name=l lab=d7}
C {lab_pin.sym} 1180 200 0 0 {name=l lab=d6}
C {lab_pin.sym} 1220 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l lab=vss}
T {6 fins, taper} 1170 130 0 0 0.15 0.15 {}
C {pfet.sym} 1400 0 0 0 {name=N47 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1420 -30 0 1 {name=l lab=dck_ib}
C {lab_pin.sym} 1380 0 0 0 {name=l lab=d7}
C {lab_pin.sym} 1420 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l lab=vdd}
T {24 fins: 11 fF, FO4 into two clk pins and the divider} 1370 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1400 200 0 0 {name=N48 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1420 170 0 1 {name=l lab=dck_ib}
C {lab_pin.sym} 1380 200 0 0 {name=l lab=d7}
C {lab_pin.sym} 1420 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l lab=vss}
T {24 fins, as the pull-up} 1370 130 0 0 0.15 0.15 {}
T {wire load on every local net} -100 400 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l lab=a1}
C {lab_pin.sym} 0 530 0 0 {name=l lab=vss}
T {wire} 10 490 0 0 0.12 0.12 {}
C {capa.sym} 100 500 0 0 {name=C2 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 100 470 0 0 {name=l lab=a2}
C {lab_pin.sym} 100 530 0 0 {name=l lab=vss}
T {wire} 110 490 0 0 0.12 0.12 {}
C {capa.sym} 200 500 0 0 {name=C3 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 470 0 0 {name=l lab=a3}
C {lab_pin.sym} 200 530 0 0 {name=l lab=vss}
T {wire} 210 490 0 0 0.12 0.12 {}
C {capa.sym} 300 500 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 300 470 0 0 {name=l lab=b1}
C {lab_pin.sym} 300 530 0 0 {name=l lab=vss}
T {wire} 310 490 0 0 0.12 0.12 {}
C {capa.sym} 400 500 0 0 {name=C5 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 470 0 0 {name=l lab=b2}
C {lab_pin.sym} 400 530 0 0 {name=l lab=vss}
T {wire} 410 490 0 0 0.12 0.12 {}
C {capa.sym} 500 500 0 0 {name=C6 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 500 470 0 0 {name=l lab=b3}
C {lab_pin.sym} 500 530 0 0 {name=l lab=vss}
T {wire} 510 490 0 0 0.12 0.12 {}
C {capa.sym} 600 500 0 0 {name=C7 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 470 0 0 {name=l lab=c1}
C {lab_pin.sym} 600 530 0 0 {name=l lab=vss}
T {wire} 610 490 0 0 0.12 0.12 {}
C {capa.sym} 700 500 0 0 {name=C8 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 700 470 0 0 {name=l lab=c2}
C {lab_pin.sym} 700 530 0 0 {name=l lab=vss}
T {wire} 710 490 0 0 0.12 0.12 {}
C {capa.sym} 800 500 0 0 {name=C9 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 470 0 0 {name=l lab=c3}
C {lab_pin.sym} 800 530 0 0 {name=l lab=vss}
T {wire} 810 490 0 0 0.12 0.12 {}
C {capa.sym} 900 500 0 0 {name=C10 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 900 470 0 0 {name=l lab=c4}
C {lab_pin.sym} 900 530 0 0 {name=l lab=vss}
T {wire} 910 490 0 0 0.12 0.12 {}
C {capa.sym} 1000 500 0 0 {name=C11 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l lab=c5}
C {lab_pin.sym} 1000 530 0 0 {name=l lab=vss}
T {wire} 1010 490 0 0 0.12 0.12 {}
C {capa.sym} 1100 500 0 0 {name=C12 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1100 470 0 0 {name=l lab=c6}
C {lab_pin.sym} 1100 530 0 0 {name=l lab=vss}
T {wire} 1110 490 0 0 0.12 0.12 {}
C {capa.sym} 1200 500 0 0 {name=C13 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l lab=c7}
C {lab_pin.sym} 1200 530 0 0 {name=l lab=vss}
T {wire} 1210 490 0 0 0.12 0.12 {}
C {capa.sym} 1300 500 0 0 {name=C14 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l lab=d1}
C {lab_pin.sym} 1300 530 0 0 {name=l lab=vss}
T {wire} 1310 490 0 0 0.12 0.12 {}
C {capa.sym} 1400 500 0 0 {name=C15 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l lab=d2}
C {lab_pin.sym} 1400 530 0 0 {name=l lab=vss}
T {wire} 1410 490 0 0 0.12 0.12 {}
C {capa.sym} 1500 500 0 0 {name=C16 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l lab=d3}
C {lab_pin.sym} 1500 530 0 0 {name=l lab=vss}
T {wire} 1510 490 0 0 0.12 0.12 {}
C {capa.sym} 1600 500 0 0 {name=C17 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l lab=d4}
C {lab_pin.sym} 1600 530 0 0 {name=l lab=vss}
T {wire} 1610 490 0 0 0.12 0.12 {}
C {capa.sym} 1700 500 0 0 {name=C18 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1700 470 0 0 {name=l lab=d5}
C {lab_pin.sym} 1700 530 0 0 {name=l lab=vss}
T {wire} 1710 490 0 0 0.12 0.12 {}
C {capa.sym} 1800 500 0 0 {name=C19 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l lab=d6}
C {lab_pin.sym} 1800 530 0 0 {name=l lab=vss}
T {wire} 1810 490 0 0 0.12 0.12 {}
C {capa.sym} 1900 500 0 0 {name=C20 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l lab=d7}
C {lab_pin.sym} 1900 530 0 0 {name=l lab=vss}
T {wire} 1910 490 0 0 0.12 0.12 {}
