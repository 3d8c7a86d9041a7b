margin_summer: slicer E's threshold at the I summer output, slicer E and slicer I as the dfe level wires them

* supplies and bias
vsup vdd 0 {vdd}
vaux vaux 0 {vdd}
iref vaux iref 20u
xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen
* the eight-high DAC references need more Newton steps at ss_cold
.options itl1=500

* 6.25 GHz clocks, 15 ps edges through 50 ohm, into clk_buf
vckp ckp_src 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
vckn ckn_src 0 pulse({vdd} 0 92.5p 15p 15p 65p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn ck_i ck_ib dck_i dck_ib vdd 0 clk_buf

* CTLE output: a level behind the summer's 470 ohm loads
vcm cm 0 {vdd-0.15}
vdp sp cm 0
vdn cm sn 0
rsp sp ctlep {470*res_scale}
rsn sn ctlen {470*res_scale}

* I summer, tap code 0, its feedback pair held at a Q decision of 1
xsum ctlep ctlen sum_p sum_n fbp fbn 0 0 0 0 0 0 vbn vdd 0 dfe_summer
vfbp fbp 0 {vdd}
vfbn fbn 0 0

* slicer I with its trim at 0, slicer E with its trim at 0 and the margin DAC
xslice_i sum_p sum_n ck_i di dib xi_p xi_n vdd 0 sa_slicer
xtrim_i xi_p xi_n 0 0 0 0 0 0 vbn vdd 0 slicer_trim
xslice_e sum_p sum_n ck_i de deb xe_p xe_n vdd 0 sa_slicer
xtrim_e xe_p xe_n 0 0 0 0 0 0 vbn vdd 0 slicer_trim
xmargin xe_p xe_n mg0 mg1 mg2 mg3 mg4 mg5 mg6 mg7 vbn vdd 0 margin_dac

* margin code
vmg0 mg0 0 0
vmg1 mg1 0 0
vmg2 mg2 0 0
vmg3 mg3 0 0
vmg4 mg4 0 0
vmg5 mg5 0 0
vmg6 mg6 0 0
vmg7 mg7 0 0

* slicer outputs: the other summer's tap pair and the deserialiser's input
cdi di 0 3f
cdib dib 0 2f
cde de 0 3f
cdeb deb 0 2f

* wire load on local nets, as in the dfe level
cw_vbn vbn 0 {0.15f*wire_scale*cap_scale}
cw_ctlep ctlep 0 {0.15f*wire_scale*cap_scale}
cw_ctlen ctlen 0 {0.15f*wire_scale*cap_scale}
cw_ck_i ck_i 0 {0.15f*wire_scale*cap_scale}
cw_sum_p sum_p 0 {0.15f*wire_scale*cap_scale}
cw_sum_n sum_n 0 {0.15f*wire_scale*cap_scale}
cw_xi_p xi_p 0 {0.15f*wire_scale*cap_scale}
cw_xi_n xi_n 0 {0.15f*wire_scale*cap_scale}
cw_xe_p xe_p 0 {0.15f*wire_scale*cap_scale}
cw_xe_n xe_n 0 {0.15f*wire_scale*cap_scale}
.end
