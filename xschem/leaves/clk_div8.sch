v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2000 0 1 {name=p1 lab=ck_i}
C {iopin.sym} -400 -1950 0 1 {name=p2 lab=ck_ib}
C {iopin.sym} -400 -1900 0 1 {name=p3 lab=ld_i}
C {iopin.sym} -400 -1850 0 1 {name=p4 lab=ld_q}
C {iopin.sym} -400 -1800 0 1 {name=p5 lab=word_clk}
C {iopin.sym} -400 -1750 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -1700 0 1 {name=p7 lab=vss}
T {Johnson counter a-b-c-e on I, a' = not(e or (not b and c)) so every state reaches the count within five cycles} 0 -2200 0 0 0.25 0.25 {}
T {flop a} -100 -2100 0 0 0.2 0.2 {}
C {pfet.sym} 0 -2000 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -2030 0 1 {name=l lab=da}
C {lab_pin.sym} -20 -2000 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 20 -1970 0 1 {name=l lab=am}
C {lab_pin.sym} 20 -2000 0 1 {name=l lab=vdd}
T {input TG, min} -30 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 0 -1800 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -1830 0 1 {name=l lab=da}
C {lab_pin.sym} -20 -1800 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 20 -1770 0 1 {name=l lab=am}
C {lab_pin.sym} 20 -1800 0 1 {name=l lab=vss}
T {input TG, min} -30 -1870 0 0 0.15 0.15 {}
C {pfet.sym} 200 -2000 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -2030 0 1 {name=l lab=amb}
C {lab_pin.sym} 180 -2000 0 0 {name=l lab=am}
C {lab_pin.sym} 220 -1970 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 -2000 0 1 {name=l lab=vdd}
T {master inv, min} 170 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 200 -1800 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -1830 0 1 {name=l lab=amb}
C {lab_pin.sym} 180 -1800 0 0 {name=l lab=am}
C {lab_pin.sym} 220 -1770 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 -1800 0 1 {name=l lab=vss}
T {master inv, min} 170 -1870 0 0 0.15 0.15 {}
C {pfet.sym} 400 -2000 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -2030 0 1 {name=l lab=amf}
C {lab_pin.sym} 380 -2000 0 0 {name=l lab=amb}
C {lab_pin.sym} 420 -1970 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -2000 0 1 {name=l lab=vdd}
T {keeper inv, min} 370 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 400 -1800 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -1830 0 1 {name=l lab=amf}
C {lab_pin.sym} 380 -1800 0 0 {name=l lab=amb}
C {lab_pin.sym} 420 -1770 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 -1800 0 1 {name=l lab=vss}
T {keeper inv, min} 370 -1870 0 0 0.15 0.15 {}
C {pfet.sym} 600 -2000 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -2030 0 1 {name=l lab=amf}
C {lab_pin.sym} 580 -2000 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 620 -1970 0 1 {name=l lab=am}
C {lab_pin.sym} 620 -2000 0 1 {name=l lab=vdd}
T {feedback TG, min} 570 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 600 -1800 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -1830 0 1 {name=l lab=amf}
C {lab_pin.sym} 580 -1800 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 620 -1770 0 1 {name=l lab=am}
C {lab_pin.sym} 620 -1800 0 1 {name=l lab=vss}
T {feedback TG, min} 570 -1870 0 0 0.15 0.15 {}
C {pfet.sym} 800 -2000 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -2030 0 1 {name=l lab=amb}
C {lab_pin.sym} 780 -2000 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 820 -1970 0 1 {name=l lab=as}
C {lab_pin.sym} 820 -2000 0 1 {name=l lab=vdd}
T {slave TG, min} 770 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 800 -1800 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -1830 0 1 {name=l lab=amb}
C {lab_pin.sym} 780 -1800 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 820 -1770 0 1 {name=l lab=as}
C {lab_pin.sym} 820 -1800 0 1 {name=l lab=vss}
T {slave TG, min} 770 -1870 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -2000 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -2030 0 1 {name=l lab=a}
C {lab_pin.sym} 980 -2000 0 0 {name=l lab=as}
C {lab_pin.sym} 1020 -1970 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 -2000 0 1 {name=l lab=vdd}
T {out inv, 3 fins: a drives the 0000 decode, flop b and its keeper} 970 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -1800 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -1830 0 1 {name=l lab=a}
C {lab_pin.sym} 980 -1800 0 0 {name=l lab=as}
C {lab_pin.sym} 1020 -1770 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 -1800 0 1 {name=l lab=vss}
T {out inv, 3 fins: a drives the 0000 decode, flop b and its keeper} 970 -1870 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -2000 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -2030 0 1 {name=l lab=na}
C {lab_pin.sym} 1180 -2000 0 0 {name=l lab=a}
C {lab_pin.sym} 1220 -1970 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 -2000 0 1 {name=l lab=vdd}
T {keeper inv, min, also gives not a} 1170 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -1800 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -1830 0 1 {name=l lab=na}
C {lab_pin.sym} 1180 -1800 0 0 {name=l lab=a}
C {lab_pin.sym} 1220 -1770 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 -1800 0 1 {name=l lab=vss}
T {keeper inv, min, also gives not a} 1170 -1870 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -2000 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -2030 0 1 {name=l lab=na}
C {lab_pin.sym} 1380 -2000 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 1420 -1970 0 1 {name=l lab=as}
C {lab_pin.sym} 1420 -2000 0 1 {name=l lab=vdd}
T {feedback TG, min} 1370 -2070 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -1800 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -1830 0 1 {name=l lab=na}
C {lab_pin.sym} 1380 -1800 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 1420 -1770 0 1 {name=l lab=as}
C {lab_pin.sym} 1420 -1800 0 1 {name=l lab=vss}
T {feedback TG, min} 1370 -1870 0 0 0.15 0.15 {}
T {flop b} -100 -1700 0 0 0.2 0.2 {}
C {pfet.sym} 0 -1600 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -1630 0 1 {name=l lab=a}
C {lab_pin.sym} -20 -1600 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 20 -1570 0 1 {name=l lab=bm}
C {lab_pin.sym} 20 -1600 0 1 {name=l lab=vdd}
T {input TG, min} -30 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 0 -1400 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -1430 0 1 {name=l lab=a}
C {lab_pin.sym} -20 -1400 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 20 -1370 0 1 {name=l lab=bm}
C {lab_pin.sym} 20 -1400 0 1 {name=l lab=vss}
T {input TG, min} -30 -1470 0 0 0.15 0.15 {}
C {pfet.sym} 200 -1600 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -1630 0 1 {name=l lab=bmb}
C {lab_pin.sym} 180 -1600 0 0 {name=l lab=bm}
C {lab_pin.sym} 220 -1570 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 -1600 0 1 {name=l lab=vdd}
T {master inv, min} 170 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 200 -1400 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -1430 0 1 {name=l lab=bmb}
C {lab_pin.sym} 180 -1400 0 0 {name=l lab=bm}
C {lab_pin.sym} 220 -1370 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 -1400 0 1 {name=l lab=vss}
T {master inv, min} 170 -1470 0 0 0.15 0.15 {}
C {pfet.sym} 400 -1600 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -1630 0 1 {name=l lab=bmf}
C {lab_pin.sym} 380 -1600 0 0 {name=l lab=bmb}
C {lab_pin.sym} 420 -1570 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -1600 0 1 {name=l lab=vdd}
T {keeper inv, min} 370 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 400 -1400 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -1430 0 1 {name=l lab=bmf}
C {lab_pin.sym} 380 -1400 0 0 {name=l lab=bmb}
C {lab_pin.sym} 420 -1370 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 -1400 0 1 {name=l lab=vss}
T {keeper inv, min} 370 -1470 0 0 0.15 0.15 {}
C {pfet.sym} 600 -1600 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -1630 0 1 {name=l lab=bmf}
C {lab_pin.sym} 580 -1600 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 620 -1570 0 1 {name=l lab=bm}
C {lab_pin.sym} 620 -1600 0 1 {name=l lab=vdd}
T {feedback TG, min} 570 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 600 -1400 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -1430 0 1 {name=l lab=bmf}
C {lab_pin.sym} 580 -1400 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 620 -1370 0 1 {name=l lab=bm}
C {lab_pin.sym} 620 -1400 0 1 {name=l lab=vss}
T {feedback TG, min} 570 -1470 0 0 0.15 0.15 {}
C {pfet.sym} 800 -1600 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -1630 0 1 {name=l lab=bmb}
C {lab_pin.sym} 780 -1600 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 820 -1570 0 1 {name=l lab=bs}
C {lab_pin.sym} 820 -1600 0 1 {name=l lab=vdd}
T {slave TG, min} 770 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 800 -1400 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -1430 0 1 {name=l lab=bmb}
C {lab_pin.sym} 780 -1400 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 820 -1370 0 1 {name=l lab=bs}
C {lab_pin.sym} 820 -1400 0 1 {name=l lab=vss}
T {slave TG, min} 770 -1470 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -1600 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -1630 0 1 {name=l lab=b}
C {lab_pin.sym} 980 -1600 0 0 {name=l lab=bs}
C {lab_pin.sym} 1020 -1570 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 -1600 0 1 {name=l lab=vdd}
T {out inv, min, local load} 970 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -1400 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -1430 0 1 {name=l lab=b}
C {lab_pin.sym} 980 -1400 0 0 {name=l lab=bs}
C {lab_pin.sym} 1020 -1370 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 -1400 0 1 {name=l lab=vss}
T {out inv, min, local load} 970 -1470 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -1600 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -1630 0 1 {name=l lab=nb}
C {lab_pin.sym} 1180 -1600 0 0 {name=l lab=b}
C {lab_pin.sym} 1220 -1570 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 -1600 0 1 {name=l lab=vdd}
T {keeper inv, min, also gives not b} 1170 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -1400 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -1430 0 1 {name=l lab=nb}
C {lab_pin.sym} 1180 -1400 0 0 {name=l lab=b}
C {lab_pin.sym} 1220 -1370 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 -1400 0 1 {name=l lab=vss}
T {keeper inv, min, also gives not b} 1170 -1470 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -1600 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -1630 0 1 {name=l lab=nb}
C {lab_pin.sym} 1380 -1600 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 1420 -1570 0 1 {name=l lab=bs}
C {lab_pin.sym} 1420 -1600 0 1 {name=l lab=vdd}
T {feedback TG, min} 1370 -1670 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -1400 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -1430 0 1 {name=l lab=nb}
C {lab_pin.sym} 1380 -1400 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 1420 -1370 0 1 {name=l lab=bs}
C {lab_pin.sym} 1420 -1400 0 1 {name=l lab=vss}
T {feedback TG, min} 1370 -1470 0 0 0.15 0.15 {}
T {flop c} -100 -1300 0 0 0.2 0.2 {}
C {pfet.sym} 0 -1200 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -1230 0 1 {name=l lab=b}
C {lab_pin.sym} -20 -1200 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 20 -1170 0 1 {name=l lab=cm}
C {lab_pin.sym} 20 -1200 0 1 {name=l lab=vdd}
T {input TG, min} -30 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 0 -1000 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -1030 0 1 {name=l lab=b}
C {lab_pin.sym} -20 -1000 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 20 -970 0 1 {name=l lab=cm}
C {lab_pin.sym} 20 -1000 0 1 {name=l lab=vss}
T {input TG, min} -30 -1070 0 0 0.15 0.15 {}
C {pfet.sym} 200 -1200 0 0 {name=N35 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -1230 0 1 {name=l lab=cmb}
C {lab_pin.sym} 180 -1200 0 0 {name=l lab=cm}
C {lab_pin.sym} 220 -1170 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 -1200 0 1 {name=l lab=vdd}
T {master inv, min} 170 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 200 -1000 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -1030 0 1 {name=l lab=cmb}
C {lab_pin.sym} 180 -1000 0 0 {name=l lab=cm}
C {lab_pin.sym} 220 -970 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 -1000 0 1 {name=l lab=vss}
T {master inv, min} 170 -1070 0 0 0.15 0.15 {}
C {pfet.sym} 400 -1200 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -1230 0 1 {name=l lab=cmf}
C {lab_pin.sym} 380 -1200 0 0 {name=l lab=cmb}
C {lab_pin.sym} 420 -1170 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -1200 0 1 {name=l lab=vdd}
T {keeper inv, min} 370 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 400 -1000 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -1030 0 1 {name=l lab=cmf}
C {lab_pin.sym} 380 -1000 0 0 {name=l lab=cmb}
C {lab_pin.sym} 420 -970 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 -1000 0 1 {name=l lab=vss}
T {keeper inv, min} 370 -1070 0 0 0.15 0.15 {}
C {pfet.sym} 600 -1200 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -1230 0 1 {name=l lab=cmf}
C {lab_pin.sym} 580 -1200 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 620 -1170 0 1 {name=l lab=cm}
C {lab_pin.sym} 620 -1200 0 1 {name=l lab=vdd}
T {feedback TG, min} 570 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 600 -1000 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -1030 0 1 {name=l lab=cmf}
C {lab_pin.sym} 580 -1000 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 620 -970 0 1 {name=l lab=cm}
C {lab_pin.sym} 620 -1000 0 1 {name=l lab=vss}
T {feedback TG, min} 570 -1070 0 0 0.15 0.15 {}
C {pfet.sym} 800 -1200 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -1230 0 1 {name=l lab=cmb}
C {lab_pin.sym} 780 -1200 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 820 -1170 0 1 {name=l lab=cs}
C {lab_pin.sym} 820 -1200 0 1 {name=l lab=vdd}
T {slave TG, min} 770 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 800 -1000 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -1030 0 1 {name=l lab=cmb}
C {lab_pin.sym} 780 -1000 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 820 -970 0 1 {name=l lab=cs}
C {lab_pin.sym} 820 -1000 0 1 {name=l lab=vss}
T {slave TG, min} 770 -1070 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -1200 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -1230 0 1 {name=l lab=c}
C {lab_pin.sym} 980 -1200 0 0 {name=l lab=cs}
C {lab_pin.sym} 1020 -1170 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 -1200 0 1 {name=l lab=vdd}
T {out inv, min, local load} 970 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -1000 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -1030 0 1 {name=l lab=c}
C {lab_pin.sym} 980 -1000 0 0 {name=l lab=cs}
C {lab_pin.sym} 1020 -970 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 -1000 0 1 {name=l lab=vss}
T {out inv, min, local load} 970 -1070 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -1200 0 0 {name=N45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -1230 0 1 {name=l lab=nc}
C {lab_pin.sym} 1180 -1200 0 0 {name=l lab=c}
C {lab_pin.sym} 1220 -1170 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 -1200 0 1 {name=l lab=vdd}
T {keeper inv, min} 1170 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -1000 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -1030 0 1 {name=l lab=nc}
C {lab_pin.sym} 1180 -1000 0 0 {name=l lab=c}
C {lab_pin.sym} 1220 -970 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 -1000 0 1 {name=l lab=vss}
T {keeper inv, min} 1170 -1070 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -1200 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -1230 0 1 {name=l lab=nc}
C {lab_pin.sym} 1380 -1200 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 1420 -1170 0 1 {name=l lab=cs}
C {lab_pin.sym} 1420 -1200 0 1 {name=l lab=vdd}
T {feedback TG, min} 1370 -1270 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -1000 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -1030 0 1 {name=l lab=nc}
C {lab_pin.sym} 1380 -1000 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 1420 -970 0 1 {name=l lab=cs}
C {lab_pin.sym} 1420 -1000 0 1 {name=l lab=vss}
T {feedback TG, min} 1370 -1070 0 0 0.15 0.15 {}
T {flop e} -100 -900 0 0 0.2 0.2 {}
C {pfet.sym} 0 -800 0 0 {name=N49 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -830 0 1 {name=l lab=c}
C {lab_pin.sym} -20 -800 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 20 -770 0 1 {name=l lab=em}
C {lab_pin.sym} 20 -800 0 1 {name=l lab=vdd}
T {input TG, min} -30 -870 0 0 0.15 0.15 {}
C {nfet.sym} 0 -600 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -630 0 1 {name=l lab=c}
C {lab_pin.sym} -20 -600 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 20 -570 0 1 {name=l lab=em}
C {lab_pin.sym} 20 -600 0 1 {name=l lab=vss}
T {input TG, min} -30 -670 0 0 0.15 0.15 {}
C {pfet.sym} 200 -800 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -830 0 1 {name=l lab=emb}
C {lab_pin.sym} 180 -800 0 0 {name=l lab=em}
C {lab_pin.sym} 220 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 -800 0 1 {name=l lab=vdd}
T {master inv, min} 170 -870 0 0 0.15 0.15 {}
C {nfet.sym} 200 -600 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -630 0 1 {name=l lab=emb}
C {lab_pin.sym} 180 -600 0 0 {name=l lab=em}
C {lab_pin.sym} 220 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l lab=vss}
T {master inv, min} 170 -670 0 0 0.15 0.15 {}
C {pfet.sym} 400 -800 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -830 0 1 {name=l lab=emf}
C {lab_pin.sym} 380 -800 0 0 {name=l lab=emb}
C {lab_pin.sym} 420 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -800 0 1 {name=l lab=vdd}
T {keeper inv, min} 370 -870 0 0 0.15 0.15 {}
C {nfet.sym} 400 -600 0 0 {name=N54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -630 0 1 {name=l lab=emf}
C {lab_pin.sym} 380 -600 0 0 {name=l lab=emb}
C {lab_pin.sym} 420 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=l lab=vss}
T {keeper inv, min} 370 -670 0 0 0.15 0.15 {}
C {pfet.sym} 600 -800 0 0 {name=N55 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -830 0 1 {name=l lab=emf}
C {lab_pin.sym} 580 -800 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 620 -770 0 1 {name=l lab=em}
C {lab_pin.sym} 620 -800 0 1 {name=l lab=vdd}
T {feedback TG, min} 570 -870 0 0 0.15 0.15 {}
C {nfet.sym} 600 -600 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -630 0 1 {name=l lab=emf}
C {lab_pin.sym} 580 -600 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 620 -570 0 1 {name=l lab=em}
C {lab_pin.sym} 620 -600 0 1 {name=l lab=vss}
T {feedback TG, min} 570 -670 0 0 0.15 0.15 {}
C {pfet.sym} 800 -800 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -830 0 1 {name=l lab=emb}
C {lab_pin.sym} 780 -800 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 820 -770 0 1 {name=l lab=es}
C {lab_pin.sym} 820 -800 0 1 {name=l lab=vdd}
T {slave TG, min} 770 -870 0 0 0.15 0.15 {}
C {nfet.sym} 800 -600 0 0 {name=N58 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -630 0 1 {name=l lab=emb}
C {lab_pin.sym} 780 -600 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 820 -570 0 1 {name=l lab=es}
C {lab_pin.sym} 820 -600 0 1 {name=l lab=vss}
T {slave TG, min} 770 -670 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -800 0 0 {name=N59 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -830 0 1 {name=l lab=e}
C {lab_pin.sym} 980 -800 0 0 {name=l lab=es}
C {lab_pin.sym} 1020 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 -800 0 1 {name=l lab=vdd}
T {out inv, 3 fins: e drives the 0000 decode, the next-state gate and its keeper} 970 -870 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -600 0 0 {name=N60 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -630 0 1 {name=l lab=e}
C {lab_pin.sym} 980 -600 0 0 {name=l lab=es}
C {lab_pin.sym} 1020 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 -600 0 1 {name=l lab=vss}
T {out inv, 3 fins: e drives the 0000 decode, the next-state gate and its keeper} 970 -670 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -800 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -830 0 1 {name=l lab=ne}
C {lab_pin.sym} 1180 -800 0 0 {name=l lab=e}
C {lab_pin.sym} 1220 -770 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 -800 0 1 {name=l lab=vdd}
T {keeper inv, min} 1170 -870 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -600 0 0 {name=N62 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -630 0 1 {name=l lab=ne}
C {lab_pin.sym} 1180 -600 0 0 {name=l lab=e}
C {lab_pin.sym} 1220 -570 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 -600 0 1 {name=l lab=vss}
T {keeper inv, min} 1170 -670 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -800 0 0 {name=N63 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -830 0 1 {name=l lab=ne}
C {lab_pin.sym} 1380 -800 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 1420 -770 0 1 {name=l lab=es}
C {lab_pin.sym} 1420 -800 0 1 {name=l lab=vdd}
T {feedback TG, min} 1370 -870 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -600 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -630 0 1 {name=l lab=ne}
C {lab_pin.sym} 1380 -600 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 1420 -570 0 1 {name=l lab=es}
C {lab_pin.sym} 1420 -600 0 1 {name=l lab=vss}
T {feedback TG, min} 1370 -670 0 0 0.15 0.15 {}
T {load flop on IB: ld_i rises a whole cycle before the IB edge that loads I and E, and falls just after it} -100 -500 0 0 0.2 0.2 {}
T {The decode of state 0000 reaches this flop half a cycle after the count changes. We accept that half-cycle path so that ld_i opens a whole cycle, not half of one, before the loading edge.} -100 -470 0 0 0.15 0.15 {}
C {pfet.sym} 0 -400 0 0 {name=N65 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -430 0 1 {name=l lab=ldd}
C {lab_pin.sym} -20 -400 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 20 -370 0 1 {name=l lab=im}
C {lab_pin.sym} 20 -400 0 1 {name=l lab=vdd}
T {input TG, 2 fins: ldd must settle in im half a cycle after the count} -30 -470 0 0 0.15 0.15 {}
C {nfet.sym} 0 -200 0 0 {name=N66 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l lab=ldd}
C {lab_pin.sym} -20 -200 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 20 -170 0 1 {name=l lab=im}
C {lab_pin.sym} 20 -200 0 1 {name=l lab=vss}
T {input TG, 2 fins: ldd must settle in im half a cycle after the count} -30 -270 0 0 0.15 0.15 {}
C {pfet.sym} 200 -400 0 0 {name=N67 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -430 0 1 {name=l lab=imb}
C {lab_pin.sym} 180 -400 0 0 {name=l lab=im}
C {lab_pin.sym} 220 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l lab=vdd}
T {master inv, 2 fins: is carries the 4-fin ld_i driver} 170 -470 0 0 0.15 0.15 {}
C {nfet.sym} 200 -200 0 0 {name=N68 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -230 0 1 {name=l lab=imb}
C {lab_pin.sym} 180 -200 0 0 {name=l lab=im}
C {lab_pin.sym} 220 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l lab=vss}
T {master inv, 2 fins: is carries the 4-fin ld_i driver} 170 -270 0 0 0.15 0.15 {}
C {pfet.sym} 400 -400 0 0 {name=N69 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -430 0 1 {name=l lab=imf}
C {lab_pin.sym} 380 -400 0 0 {name=l lab=imb}
C {lab_pin.sym} 420 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l lab=vdd}
T {keeper inv, min} 370 -470 0 0 0.15 0.15 {}
C {nfet.sym} 400 -200 0 0 {name=N70 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -230 0 1 {name=l lab=imf}
C {lab_pin.sym} 380 -200 0 0 {name=l lab=imb}
C {lab_pin.sym} 420 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l lab=vss}
T {keeper inv, min} 370 -270 0 0 0.15 0.15 {}
C {pfet.sym} 600 -400 0 0 {name=N71 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -430 0 1 {name=l lab=imf}
C {lab_pin.sym} 580 -400 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 620 -370 0 1 {name=l lab=im}
C {lab_pin.sym} 620 -400 0 1 {name=l lab=vdd}
T {feedback TG, min} 570 -470 0 0 0.15 0.15 {}
C {nfet.sym} 600 -200 0 0 {name=N72 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -230 0 1 {name=l lab=imf}
C {lab_pin.sym} 580 -200 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 620 -170 0 1 {name=l lab=im}
C {lab_pin.sym} 620 -200 0 1 {name=l lab=vss}
T {feedback TG, min} 570 -270 0 0 0.15 0.15 {}
C {pfet.sym} 800 -400 0 0 {name=N73 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -430 0 1 {name=l lab=imb}
C {lab_pin.sym} 780 -400 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 820 -370 0 1 {name=l lab=is}
C {lab_pin.sym} 820 -400 0 1 {name=l lab=vdd}
T {slave TG, 2 fins: ld_i must fall half a cycle before the ld_q flop samples it} 770 -470 0 0 0.15 0.15 {}
C {nfet.sym} 800 -200 0 0 {name=N74 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -230 0 1 {name=l lab=imb}
C {lab_pin.sym} 780 -200 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 820 -170 0 1 {name=l lab=is}
C {lab_pin.sym} 820 -200 0 1 {name=l lab=vss}
T {slave TG, 2 fins: ld_i must fall half a cycle before the ld_q flop samples it} 770 -270 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -400 0 0 {name=N75 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 -430 0 1 {name=l lab=ld_i}
C {lab_pin.sym} 980 -400 0 0 {name=l lab=is}
C {lab_pin.sym} 1020 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l lab=vdd}
T {4 fins: two ld pins, about 2.5 fF} 970 -470 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -200 0 0 {name=N76 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 -230 0 1 {name=l lab=ld_i}
C {lab_pin.sym} 980 -200 0 0 {name=l lab=is}
C {lab_pin.sym} 1020 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l lab=vss}
T {4 fins: two ld pins, about 2.5 fF} 970 -270 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -400 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -430 0 1 {name=l lab=lif}
C {lab_pin.sym} 1180 -400 0 0 {name=l lab=ld_i}
C {lab_pin.sym} 1220 -370 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l lab=vdd}
T {keeper inv, min} 1170 -470 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -200 0 0 {name=N78 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -230 0 1 {name=l lab=lif}
C {lab_pin.sym} 1180 -200 0 0 {name=l lab=ld_i}
C {lab_pin.sym} 1220 -170 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l lab=vss}
T {keeper inv, min} 1170 -270 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -400 0 0 {name=N79 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -430 0 1 {name=l lab=lif}
C {lab_pin.sym} 1380 -400 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 1420 -370 0 1 {name=l lab=is}
C {lab_pin.sym} 1420 -400 0 1 {name=l lab=vdd}
T {feedback TG, min} 1370 -470 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -200 0 0 {name=N80 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -230 0 1 {name=l lab=lif}
C {lab_pin.sym} 1380 -200 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 1420 -170 0 1 {name=l lab=is}
C {lab_pin.sym} 1420 -200 0 1 {name=l lab=vss}
T {feedback TG, min} 1370 -270 0 0 0.15 0.15 {}
T {ld_i retimed on I for the Q register, which loads on the I edge 80 ps after I and E} -100 -100 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N81 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l lab=ld_i}
C {lab_pin.sym} -20 0 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 20 30 0 1 {name=l lab=qm}
C {lab_pin.sym} 20 0 0 1 {name=l lab=vdd}
T {input TG, min} -30 -70 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N82 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l lab=ld_i}
C {lab_pin.sym} -20 200 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 20 230 0 1 {name=l lab=qm}
C {lab_pin.sym} 20 200 0 1 {name=l lab=vss}
T {input TG, min} -30 130 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=N83 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 1 {name=l lab=qmb}
C {lab_pin.sym} 180 0 0 0 {name=l lab=qm}
C {lab_pin.sym} 220 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l lab=vdd}
T {master inv, min} 170 -70 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=N84 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 170 0 1 {name=l lab=qmb}
C {lab_pin.sym} 180 200 0 0 {name=l lab=qm}
C {lab_pin.sym} 220 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l lab=vss}
T {master inv, min} 170 130 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=N85 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 1 {name=l lab=qmf}
C {lab_pin.sym} 380 0 0 0 {name=l lab=qmb}
C {lab_pin.sym} 420 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l lab=vdd}
T {keeper inv, min} 370 -70 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=N86 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 1 {name=l lab=qmf}
C {lab_pin.sym} 380 200 0 0 {name=l lab=qmb}
C {lab_pin.sym} 420 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l lab=vss}
T {keeper inv, min} 370 130 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=N87 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l lab=qmf}
C {lab_pin.sym} 580 0 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 620 30 0 1 {name=l lab=qm}
C {lab_pin.sym} 620 0 0 1 {name=l lab=vdd}
T {feedback TG, min} 570 -70 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 1 {name=l lab=qmf}
C {lab_pin.sym} 580 200 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 620 230 0 1 {name=l lab=qm}
C {lab_pin.sym} 620 200 0 1 {name=l lab=vss}
T {feedback TG, min} 570 130 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=N89 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=l lab=qmb}
C {lab_pin.sym} 780 0 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 820 30 0 1 {name=l lab=qs}
C {lab_pin.sym} 820 0 0 1 {name=l lab=vdd}
T {slave TG, min} 770 -70 0 0 0.15 0.15 {}
C {nfet.sym} 800 200 0 0 {name=N90 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 1 {name=l lab=qmb}
C {lab_pin.sym} 780 200 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 820 230 0 1 {name=l lab=qs}
C {lab_pin.sym} 820 200 0 1 {name=l lab=vss}
T {slave TG, min} 770 130 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=N91 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 1 {name=l lab=ld_q}
C {lab_pin.sym} 980 0 0 0 {name=l lab=qs}
C {lab_pin.sym} 1020 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l lab=vdd}
T {2 fins: one ld pin, about 1.3 fF} 970 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1000 200 0 0 {name=N92 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 1 {name=l lab=ld_q}
C {lab_pin.sym} 980 200 0 0 {name=l lab=qs}
C {lab_pin.sym} 1020 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l lab=vss}
T {2 fins: one ld pin, about 1.3 fF} 970 130 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=N93 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l lab=lqf}
C {lab_pin.sym} 1180 0 0 0 {name=l lab=ld_q}
C {lab_pin.sym} 1220 30 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l lab=vdd}
T {keeper inv, min} 1170 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=N94 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=l lab=lqf}
C {lab_pin.sym} 1180 200 0 0 {name=l lab=ld_q}
C {lab_pin.sym} 1220 230 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l lab=vss}
T {keeper inv, min} 1170 130 0 0 0.15 0.15 {}
C {pfet.sym} 1400 0 0 0 {name=N95 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l lab=lqf}
C {lab_pin.sym} 1380 0 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 1420 30 0 1 {name=l lab=qs}
C {lab_pin.sym} 1420 0 0 1 {name=l lab=vdd}
T {feedback TG, min} 1370 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1400 200 0 0 {name=N96 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 170 0 1 {name=l lab=lqf}
C {lab_pin.sym} 1380 200 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 1420 230 0 1 {name=l lab=qs}
C {lab_pin.sym} 1420 200 0 1 {name=l lab=vss}
T {feedback TG, min} 1370 130 0 0 0.15 0.15 {}
T {not a retimed on IB: word_clk rises four I cycles after the I load} -100 300 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=N97 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l lab=na}
C {lab_pin.sym} -20 400 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 20 430 0 1 {name=l lab=wm}
C {lab_pin.sym} 20 400 0 1 {name=l lab=vdd}
T {input TG, min} -30 330 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N98 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l lab=na}
C {lab_pin.sym} -20 600 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 20 630 0 1 {name=l lab=wm}
C {lab_pin.sym} 20 600 0 1 {name=l lab=vss}
T {input TG, min} -30 530 0 0 0.15 0.15 {}
C {pfet.sym} 200 400 0 0 {name=N99 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 370 0 1 {name=l lab=wmb}
C {lab_pin.sym} 180 400 0 0 {name=l lab=wm}
C {lab_pin.sym} 220 430 0 1 {name=l lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l lab=vdd}
T {master inv, min} 170 330 0 0 0.15 0.15 {}
C {nfet.sym} 200 600 0 0 {name=N100 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 570 0 1 {name=l lab=wmb}
C {lab_pin.sym} 180 600 0 0 {name=l lab=wm}
C {lab_pin.sym} 220 630 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l lab=vss}
T {master inv, min} 170 530 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=N101 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 370 0 1 {name=l lab=wmf}
C {lab_pin.sym} 380 400 0 0 {name=l lab=wmb}
C {lab_pin.sym} 420 430 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l lab=vdd}
T {keeper inv, min} 370 330 0 0 0.15 0.15 {}
C {nfet.sym} 400 600 0 0 {name=N102 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 1 {name=l lab=wmf}
C {lab_pin.sym} 380 600 0 0 {name=l lab=wmb}
C {lab_pin.sym} 420 630 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l lab=vss}
T {keeper inv, min} 370 530 0 0 0.15 0.15 {}
C {pfet.sym} 600 400 0 0 {name=N103 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 1 {name=l lab=wmf}
C {lab_pin.sym} 580 400 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 620 430 0 1 {name=l lab=wm}
C {lab_pin.sym} 620 400 0 1 {name=l lab=vdd}
T {feedback TG, min} 570 330 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=N104 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 1 {name=l lab=wmf}
C {lab_pin.sym} 580 600 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 620 630 0 1 {name=l lab=wm}
C {lab_pin.sym} 620 600 0 1 {name=l lab=vss}
T {feedback TG, min} 570 530 0 0 0.15 0.15 {}
C {pfet.sym} 800 400 0 0 {name=N105 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 1 {name=l lab=wmb}
C {lab_pin.sym} 780 400 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 820 430 0 1 {name=l lab=ws}
C {lab_pin.sym} 820 400 0 1 {name=l lab=vdd}
T {slave TG, min} 770 330 0 0 0.15 0.15 {}
C {nfet.sym} 800 600 0 0 {name=N106 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 1 {name=l lab=wmb}
C {lab_pin.sym} 780 600 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 820 630 0 1 {name=l lab=ws}
C {lab_pin.sym} 820 600 0 1 {name=l lab=vss}
T {slave TG, min} 770 530 0 0 0.15 0.15 {}
C {pfet.sym} 1000 400 0 0 {name=N107 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 370 0 1 {name=l lab=word_clk}
C {lab_pin.sym} 980 400 0 0 {name=l lab=ws}
C {lab_pin.sym} 1020 430 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l lab=vdd}
T {4 fins: word clock pin to the logic} 970 330 0 0 0.15 0.15 {}
C {nfet.sym} 1000 600 0 0 {name=N108 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 570 0 1 {name=l lab=word_clk}
C {lab_pin.sym} 980 600 0 0 {name=l lab=ws}
C {lab_pin.sym} 1020 630 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l lab=vss}
T {4 fins: word clock pin to the logic} 970 530 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=N109 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l lab=wf}
C {lab_pin.sym} 1180 400 0 0 {name=l lab=word_clk}
C {lab_pin.sym} 1220 430 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l lab=vdd}
T {keeper inv, min} 1170 330 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=N110 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 1 {name=l lab=wf}
C {lab_pin.sym} 1180 600 0 0 {name=l lab=word_clk}
C {lab_pin.sym} 1220 630 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l lab=vss}
T {keeper inv, min} 1170 530 0 0 0.15 0.15 {}
C {pfet.sym} 1400 400 0 0 {name=N111 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 370 0 1 {name=l lab=wf}
C {lab_pin.sym} 1380 400 0 0 {name=l lab=ck_ib}
C {lab_pin.sym} 1420 430 0 1 {name=l lab=ws}
C {lab_pin.sym} 1420 400 0 1 {name=l lab=vdd}
T {feedback TG, min} 1370 330 0 0 0.15 0.15 {}
C {nfet.sym} 1400 600 0 0 {name=N112 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 570 0 1 {name=l lab=wf}
C {lab_pin.sym} 1380 600 0 0 {name=l lab=ck_i}
C {lab_pin.sym} 1420 630 0 1 {name=l lab=ws}
C {lab_pin.sym} 1420 600 0 1 {name=l lab=vss}
T {feedback TG, min} 1370 530 0 0 0.15 0.15 {}
T {next-state gate a' and load decode} -100 700 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N113 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l lab=pu}
C {lab_pin.sym} -20 800 0 0 {name=l lab=e}
C {lab_pin.sym} 20 830 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l lab=vdd}
T {2 fins, series pull-up} -30 730 0 0 0.15 0.15 {}
C {pfet.sym} 200 800 0 0 {name=N114 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 1 {name=l lab=da}
C {lab_pin.sym} 180 800 0 0 {name=l lab=nb}
C {lab_pin.sym} 220 830 0 1 {name=l lab=pu}
C {lab_pin.sym} 220 800 0 1 {name=l lab=vdd}
T {2 fins, series pull-up} 170 730 0 0 0.15 0.15 {}
C {pfet.sym} 400 800 0 0 {name=N115 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 1 {name=l lab=da}
C {lab_pin.sym} 380 800 0 0 {name=l lab=c}
C {lab_pin.sym} 420 830 0 1 {name=l lab=pu}
C {lab_pin.sym} 420 800 0 1 {name=l lab=vdd}
T {2 fins, series pull-up} 370 730 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=N116 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l lab=da}
C {lab_pin.sym} -20 1000 0 0 {name=l lab=nb}
C {lab_pin.sym} 20 1030 0 1 {name=l lab=pd}
C {lab_pin.sym} 20 1000 0 1 {name=l lab=vss}
T {2 fins, series pull-down} -30 930 0 0 0.15 0.15 {}
C {nfet.sym} 200 1000 0 0 {name=N117 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 970 0 1 {name=l lab=pd}
C {lab_pin.sym} 180 1000 0 0 {name=l lab=c}
C {lab_pin.sym} 220 1030 0 1 {name=l lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l lab=vss}
T {2 fins, series pull-down} 170 930 0 0 0.15 0.15 {}
C {nfet.sym} 400 1000 0 0 {name=N118 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 970 0 1 {name=l lab=da}
C {lab_pin.sym} 380 1000 0 0 {name=l lab=e}
C {lab_pin.sym} 420 1030 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l lab=vss}
T {min, single pull-down} 370 930 0 0 0.15 0.15 {}
C {pfet.sym} 600 800 0 0 {name=N119 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 770 0 1 {name=l lab=pn}
C {lab_pin.sym} 580 800 0 0 {name=l lab=a}
C {lab_pin.sym} 620 830 0 1 {name=l lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l lab=vdd}
T {4 fins, series pull-up: ldd rises on the half-cycle path} 570 730 0 0 0.15 0.15 {}
C {pfet.sym} 800 800 0 0 {name=N120 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 770 0 1 {name=l lab=ldd}
C {lab_pin.sym} 780 800 0 0 {name=l lab=e}
C {lab_pin.sym} 820 830 0 1 {name=l lab=pn}
C {lab_pin.sym} 820 800 0 1 {name=l lab=vdd}
T {4 fins, series pull-up: ldd rises on the half-cycle path} 770 730 0 0 0.15 0.15 {}
C {nfet.sym} 600 1000 0 0 {name=N121 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 970 0 1 {name=l lab=ldd}
C {lab_pin.sym} 580 1000 0 0 {name=l lab=a}
C {lab_pin.sym} 620 1030 0 1 {name=l lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l lab=vss}
T {2 fins: ldd falls on the half-cycle path} 570 930 0 0 0.15 0.15 {}
C {nfet.sym} 800 1000 0 0 {name=N122 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 970 0 1 {name=l lab=ldd}
C {lab_pin.sym} 780 1000 0 0 {name=l lab=e}
C {lab_pin.sym} 820 1030 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l lab=vss}
T {2 fins: ldd falls on the half-cycle path} 770 930 0 0 0.15 0.15 {}
T {wire load on every local net} -100 1200 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=C1 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l lab=am}
C {lab_pin.sym} 0 1330 0 0 {name=l lab=vss}
T {wire} 10 1290 0 0 0.12 0.12 {}
C {capa.sym} 100 1300 0 0 {name=C2 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 100 1270 0 0 {name=l lab=amb}
C {lab_pin.sym} 100 1330 0 0 {name=l lab=vss}
T {wire} 110 1290 0 0 0.12 0.12 {}
C {capa.sym} 200 1300 0 0 {name=C3 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l lab=amf}
C {lab_pin.sym} 200 1330 0 0 {name=l lab=vss}
T {wire} 210 1290 0 0 0.12 0.12 {}
C {capa.sym} 300 1300 0 0 {name=C4 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l lab=as}
C {lab_pin.sym} 300 1330 0 0 {name=l lab=vss}
T {wire} 310 1290 0 0 0.12 0.12 {}
C {capa.sym} 400 1300 0 0 {name=C5 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l lab=a}
C {lab_pin.sym} 400 1330 0 0 {name=l lab=vss}
T {wire} 410 1290 0 0 0.12 0.12 {}
C {capa.sym} 500 1300 0 0 {name=C6 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 500 1270 0 0 {name=l lab=na}
C {lab_pin.sym} 500 1330 0 0 {name=l lab=vss}
T {wire} 510 1290 0 0 0.12 0.12 {}
C {capa.sym} 600 1300 0 0 {name=C7 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l lab=bm}
C {lab_pin.sym} 600 1330 0 0 {name=l lab=vss}
T {wire} 610 1290 0 0 0.12 0.12 {}
C {capa.sym} 700 1300 0 0 {name=C8 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 700 1270 0 0 {name=l lab=bmb}
C {lab_pin.sym} 700 1330 0 0 {name=l lab=vss}
T {wire} 710 1290 0 0 0.12 0.12 {}
C {capa.sym} 800 1300 0 0 {name=C9 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l lab=bmf}
C {lab_pin.sym} 800 1330 0 0 {name=l lab=vss}
T {wire} 810 1290 0 0 0.12 0.12 {}
C {capa.sym} 900 1300 0 0 {name=C10 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l lab=bs}
C {lab_pin.sym} 900 1330 0 0 {name=l lab=vss}
T {wire} 910 1290 0 0 0.12 0.12 {}
C {capa.sym} 1000 1300 0 0 {name=C11 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l lab=b}
C {lab_pin.sym} 1000 1330 0 0 {name=l lab=vss}
T {wire} 1010 1290 0 0 0.12 0.12 {}
C {capa.sym} 1100 1300 0 0 {name=C12 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1100 1270 0 0 {name=l lab=nb}
C {lab_pin.sym} 1100 1330 0 0 {name=l lab=vss}
T {wire} 1110 1290 0 0 0.12 0.12 {}
C {capa.sym} 1200 1300 0 0 {name=C13 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l lab=cm}
C {lab_pin.sym} 1200 1330 0 0 {name=l lab=vss}
T {wire} 1210 1290 0 0 0.12 0.12 {}
C {capa.sym} 1300 1300 0 0 {name=C14 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1300 1270 0 0 {name=l lab=cmb}
C {lab_pin.sym} 1300 1330 0 0 {name=l lab=vss}
T {wire} 1310 1290 0 0 0.12 0.12 {}
C {capa.sym} 1400 1300 0 0 {name=C15 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l lab=cmf}
C {lab_pin.sym} 1400 1330 0 0 {name=l lab=vss}
T {wire} 1410 1290 0 0 0.12 0.12 {}
C {capa.sym} 0 1500 0 0 {name=C16 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l lab=cs}
C {lab_pin.sym} 0 1530 0 0 {name=l lab=vss}
T {wire} 10 1490 0 0 0.12 0.12 {}
C {capa.sym} 100 1500 0 0 {name=C17 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 100 1470 0 0 {name=l lab=c}
C {lab_pin.sym} 100 1530 0 0 {name=l lab=vss}
T {wire} 110 1490 0 0 0.12 0.12 {}
C {capa.sym} 200 1500 0 0 {name=C18 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 1470 0 0 {name=l lab=nc}
C {lab_pin.sym} 200 1530 0 0 {name=l lab=vss}
T {wire} 210 1490 0 0 0.12 0.12 {}
C {capa.sym} 300 1500 0 0 {name=C19 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 300 1470 0 0 {name=l lab=em}
C {lab_pin.sym} 300 1530 0 0 {name=l lab=vss}
T {wire} 310 1490 0 0 0.12 0.12 {}
C {capa.sym} 400 1500 0 0 {name=C20 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l lab=emb}
C {lab_pin.sym} 400 1530 0 0 {name=l lab=vss}
T {wire} 410 1490 0 0 0.12 0.12 {}
C {capa.sym} 500 1500 0 0 {name=C21 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 500 1470 0 0 {name=l lab=emf}
C {lab_pin.sym} 500 1530 0 0 {name=l lab=vss}
T {wire} 510 1490 0 0 0.12 0.12 {}
C {capa.sym} 600 1500 0 0 {name=C22 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l lab=es}
C {lab_pin.sym} 600 1530 0 0 {name=l lab=vss}
T {wire} 610 1490 0 0 0.12 0.12 {}
C {capa.sym} 700 1500 0 0 {name=C23 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 700 1470 0 0 {name=l lab=e}
C {lab_pin.sym} 700 1530 0 0 {name=l lab=vss}
T {wire} 710 1490 0 0 0.12 0.12 {}
C {capa.sym} 800 1500 0 0 {name=C24 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 1470 0 0 {name=l lab=ne}
C {lab_pin.sym} 800 1530 0 0 {name=l lab=vss}
T {wire} 810 1490 0 0 0.12 0.12 {}
C {capa.sym} 900 1500 0 0 {name=C25 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 900 1470 0 0 {name=l lab=im}
C {lab_pin.sym} 900 1530 0 0 {name=l lab=vss}
T {wire} 910 1490 0 0 0.12 0.12 {}
C {capa.sym} 1000 1500 0 0 {name=C26 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l lab=imb}
C {lab_pin.sym} 1000 1530 0 0 {name=l lab=vss}
T {wire} 1010 1490 0 0 0.12 0.12 {}
C {capa.sym} 1100 1500 0 0 {name=C27 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1100 1470 0 0 {name=l lab=imf}
C {lab_pin.sym} 1100 1530 0 0 {name=l lab=vss}
T {wire} 1110 1490 0 0 0.12 0.12 {}
C {capa.sym} 1200 1500 0 0 {name=C28 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l lab=is}
C {lab_pin.sym} 1200 1530 0 0 {name=l lab=vss}
T {wire} 1210 1490 0 0 0.12 0.12 {}
C {capa.sym} 1300 1500 0 0 {name=C29 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1300 1470 0 0 {name=l lab=lif}
C {lab_pin.sym} 1300 1530 0 0 {name=l lab=vss}
T {wire} 1310 1490 0 0 0.12 0.12 {}
C {capa.sym} 1400 1500 0 0 {name=C30 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l lab=qm}
C {lab_pin.sym} 1400 1530 0 0 {name=l lab=vss}
T {wire} 1410 1490 0 0 0.12 0.12 {}
C {capa.sym} 0 1700 0 0 {name=C31 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l lab=qmb}
C {lab_pin.sym} 0 1730 0 0 {name=l lab=vss}
T {wire} 10 1690 0 0 0.12 0.12 {}
C {capa.sym} 100 1700 0 0 {name=C32 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 100 1670 0 0 {name=l lab=qmf}
C {lab_pin.sym} 100 1730 0 0 {name=l lab=vss}
T {wire} 110 1690 0 0 0.12 0.12 {}
C {capa.sym} 200 1700 0 0 {name=C33 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l lab=qs}
C {lab_pin.sym} 200 1730 0 0 {name=l lab=vss}
T {wire} 210 1690 0 0 0.12 0.12 {}
C {capa.sym} 300 1700 0 0 {name=C34 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 300 1670 0 0 {name=l lab=lqf}
C {lab_pin.sym} 300 1730 0 0 {name=l lab=vss}
T {wire} 310 1690 0 0 0.12 0.12 {}
C {capa.sym} 400 1700 0 0 {name=C35 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 400 1670 0 0 {name=l lab=wm}
C {lab_pin.sym} 400 1730 0 0 {name=l lab=vss}
T {wire} 410 1690 0 0 0.12 0.12 {}
C {capa.sym} 500 1700 0 0 {name=C36 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 500 1670 0 0 {name=l lab=wmb}
C {lab_pin.sym} 500 1730 0 0 {name=l lab=vss}
T {wire} 510 1690 0 0 0.12 0.12 {}
C {capa.sym} 600 1700 0 0 {name=C37 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 600 1670 0 0 {name=l lab=wmf}
C {lab_pin.sym} 600 1730 0 0 {name=l lab=vss}
T {wire} 610 1690 0 0 0.12 0.12 {}
C {capa.sym} 700 1700 0 0 {name=C38 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 700 1670 0 0 {name=l lab=ws}
C {lab_pin.sym} 700 1730 0 0 {name=l lab=vss}
T {wire} 710 1690 0 0 0.12 0.12 {}
C {capa.sym} 800 1700 0 0 {name=C39 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 800 1670 0 0 {name=l lab=wf}
C {lab_pin.sym} 800 1730 0 0 {name=l lab=vss}
T {wire} 810 1690 0 0 0.12 0.12 {}
C {capa.sym} 900 1700 0 0 {name=C40 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 900 1670 0 0 {name=l lab=da}
C {lab_pin.sym} 900 1730 0 0 {name=l lab=vss}
T {wire} 910 1690 0 0 0.12 0.12 {}
C {capa.sym} 1000 1700 0 0 {name=C41 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l lab=pu}
C {lab_pin.sym} 1000 1730 0 0 {name=l lab=vss}
T {wire} 1010 1690 0 0 0.12 0.12 {}
C {capa.sym} 1100 1700 0 0 {name=C42 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1100 1670 0 0 {name=l lab=pd}
C {lab_pin.sym} 1100 1730 0 0 {name=l lab=vss}
T {wire} 1110 1690 0 0 0.12 0.12 {}
C {capa.sym} 1200 1700 0 0 {name=C43 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1670 0 0 {name=l lab=ldd}
C {lab_pin.sym} 1200 1730 0 0 {name=l lab=vss}
T {wire} 1210 1690 0 0 0.12 0.12 {}
C {capa.sym} 1300 1700 0 0 {name=C44 value="\{0.15f*wire_scale*cap_scale\}" m=1}
C {lab_pin.sym} 1300 1670 0 0 {name=l lab=pn}
C {lab_pin.sym} 1300 1730 0 0 {name=l lab=vss}
T {wire} 1310 1690 0 0 0.12 0.12 {}
