* deser: clk_div8 and the I, E and Q deserialisers

* di and de change 20 to 45 ps after ck_i rises and hold until the next rise, so the I and E
* registers shift on dck_ib, which rises about 105 ps after ck_i (half a period plus the
* longer clk_buf chain), in the middle of that window. dq follows ck_ib in the same way, so the
* Q register shifts on dck_i. ld_i is launched on dck_ib a whole cycle before the edge that loads
* I and E, and ld_q is ld_i retimed on dck_i: Q loads 80 ps after I and E, so each odd bit is
* the Q sample taken one UI after the even bit below it.
.subckt deser dck_i dck_ib di de dq
+ data0 data1 data2 data3 data4 data5 data6 data7
+ data8 data9 data10 data11 data12 data13 data14 data15
+ err0 err1 err2 err3 err4 err5 err6 err7
+ word_clk vdd vss
xdiv dck_i dck_ib ld_i ld_q word_clk vdd vss clk_div8
xi di dck_ib ld_i data0 data2 data4 data6 data8 data10 data12 data14 vdd vss des_1to8
xe de dck_ib ld_i err0 err1 err2 err3 err4 err5 err6 err7 vdd vss des_1to8
xq dq dck_i ld_q data1 data3 data5 data7 data9 data11 data13 data15 vdd vss des_1to8

* wires
cld_i ld_i vss {0.15f*wire_scale*cap_scale}
cld_q ld_q vss {0.15f*wire_scale*cap_scale}
.ends
