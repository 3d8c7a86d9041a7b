* rx_lane: pads to 16-bit word

.subckt rx_lane rxp rxn ckp ckn iref
+ pole0 pole1 mix0 mix1 mix2
+ tap0 tap1 tap2 tap3 tap4 tap5
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5
+ m0 m1 m2 m3 m4 m5 m6 m7 cal_en
+ data0 data1 data2 data3 data4 data5 data6 data7
+ data8 data9 data10 data11 data12 data13 data14 data15
+ err0 err1 err2 err3 err4 err5 err6 err7
+ word_clk vdd vss

* pads and bias
xterm rxp rxn vss rx_term
xbias iref vbn vcm_in vcm_sum vdd vss bias_gen

* equaliser
xctle rxp rxn ctlep ctlen vcm_in vcm_sum vbn cal_en pole0 pole1 mix0 mix1 mix2 vdd vss ctle
xdfe ctlep ctlen ck_i ck_ib
+ tap0 tap1 tap2 tap3 tap4 tap5
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5
+ m0 m1 m2 m3 m4 m5 m6 m7
+ vbn di dib dq dqb de deb vdd vss dfe

* clocks and deserialiser
xclk ckp ckn ck_i ck_ib dck_i dck_ib vdd vss clk_buf
xdeser dck_i dck_ib di de dq
+ data0 data1 data2 data3 data4 data5 data6 data7
+ data8 data9 data10 data11 data12 data13 data14 data15
+ err0 err1 err2 err3 err4 err5 err6 err7
+ word_clk vdd vss deser

* wire load on local nets
cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_vcm_in vcm_in vss {0.15f*wire_scale*cap_scale}
cw_vcm_sum vcm_sum vss {0.15f*wire_scale*cap_scale}
cw_ctlep ctlep vss {0.15f*wire_scale*cap_scale}
cw_ctlen ctlen vss {0.15f*wire_scale*cap_scale}
cw_ck_i ck_i vss {0.15f*wire_scale*cap_scale}
cw_ck_ib ck_ib vss {0.15f*wire_scale*cap_scale}
cw_dck_i dck_i vss {0.15f*wire_scale*cap_scale}
cw_dck_ib dck_ib vss {0.15f*wire_scale*cap_scale}
cw_di di vss {0.15f*wire_scale*cap_scale}
cw_dib dib vss {0.15f*wire_scale*cap_scale}
cw_dq dq vss {0.15f*wire_scale*cap_scale}
cw_dqb dqb vss {0.15f*wire_scale*cap_scale}
cw_de de vss {0.15f*wire_scale*cap_scale}
cw_deb deb vss {0.15f*wire_scale*cap_scale}
.ends rx_lane
