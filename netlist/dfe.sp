* dfe: half-rate one-tap DFE, I and Q summers with their slicers and DACs
* Slicer E watches the I summer; the Q summer carries a dummy E slicer so that both summers see the same load.

.subckt dfe ctlep ctlen ck_i ck_ib
+ tap0 tap1 tap2 tap3 tap4 tap5
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5
+ m0 m1 m2 m3 m4 m5 m6 m7
+ vbn di dib dq dqb de deb vdd vss

* summers, each tap fed by the other phase
xsum_i ctlep ctlen sum_i_p sum_i_n dq dqb tap0 tap1 tap2 tap3 tap4 tap5 vbn vdd vss dfe_summer
xsum_q ctlep ctlen sum_q_p sum_q_n di dib tap0 tap1 tap2 tap3 tap4 tap5 vbn vdd vss dfe_summer

* I phase slicers
xslice_i sum_i_p sum_i_n ck_i di dib xi_p xi_n vdd vss sa_slicer
xtrim_i xi_p xi_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 vbn vdd vss slicer_trim
xslice_e sum_i_p sum_i_n ck_i de deb xe_p xe_n vdd vss sa_slicer
xtrim_e xe_p xe_n trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5 vbn vdd vss slicer_trim
xmargin_e xe_p xe_n m0 m1 m2 m3 m4 m5 m6 m7 vbn vdd vss margin_dac

* Q phase slicers; the dummy's codes are tied to zero
xslice_q sum_q_p sum_q_n ck_ib dq dqb xq_p xq_n vdd vss sa_slicer
xtrim_q xq_p xq_n trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 vbn vdd vss slicer_trim
xslice_d sum_q_p sum_q_n ck_ib dd ddb xd_p xd_n vdd vss sa_slicer
xtrim_d xd_p xd_n vss vss vss vss vss vss vbn vdd vss slicer_trim
xmargin_d xd_p xd_n vss vss vss vss vss vss vss vss vbn vdd vss margin_dac

* wire load on local nets
cw_sum_i_p sum_i_p vss {0.15f*wire_scale*cap_scale}
cw_sum_i_n sum_i_n vss {0.15f*wire_scale*cap_scale}
cw_sum_q_p sum_q_p vss {0.15f*wire_scale*cap_scale}
cw_sum_q_n sum_q_n vss {0.15f*wire_scale*cap_scale}
cw_xi_p xi_p vss {0.15f*wire_scale*cap_scale}
cw_xi_n xi_n vss {0.15f*wire_scale*cap_scale}
cw_xe_p xe_p vss {0.15f*wire_scale*cap_scale}
cw_xe_n xe_n vss {0.15f*wire_scale*cap_scale}
cw_xq_p xq_p vss {0.15f*wire_scale*cap_scale}
cw_xq_n xq_n vss {0.15f*wire_scale*cap_scale}
cw_xd_p xd_p vss {0.15f*wire_scale*cap_scale}
cw_xd_n xd_n vss {0.15f*wire_scale*cap_scale}
cw_dd dd vss {0.15f*wire_scale*cap_scale}
cw_ddb ddb vss {0.15f*wire_scale*cap_scale}
.ends dfe
