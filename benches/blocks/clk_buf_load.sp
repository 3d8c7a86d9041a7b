* clk_buf load: the dfe level on ck_i and ck_ib, and the lane's wires on the clock nets

* dfe supply and bias
vdfe vdd_dfe 0 {vdd}
iref vdd_dfe vbn 20u
nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}

* summer input at its common mode, 50 mV differential that flips every other I cycle
vctp ctlep 0 pulse({vdd-0.175} {vdd-0.125} 140p 20p 20p 300p 640p)
vctn ctlen 0 pulse({vdd-0.125} {vdd-0.175} 140p 20p 20p 300p 640p)

* slicers I and E on ck_i, Q and the dummy on ck_ib; every code at zero
xdfe ctlep ctlen ck_i ck_ib
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ vbn sdi sdib sdq sdqb sde sdeb vdd_dfe 0 dfe

* lane wires on the clock and decision nets
cw_vbn vbn 0 {0.15f*wire_scale*cap_scale}
cw_ck_i ck_i 0 {0.15f*wire_scale*cap_scale}
cw_ck_ib ck_ib 0 {0.15f*wire_scale*cap_scale}
cw_dck_i dck_i 0 {0.15f*wire_scale*cap_scale}
cw_dck_ib dck_ib 0 {0.15f*wire_scale*cap_scale}
cw_sdi sdi 0 {0.15f*wire_scale*cap_scale}
cw_sdib sdib 0 {0.15f*wire_scale*cap_scale}
cw_sdq sdq 0 {0.15f*wire_scale*cap_scale}
cw_sdqb sdqb 0 {0.15f*wire_scale*cap_scale}
cw_sde sde 0 {0.15f*wire_scale*cap_scale}
cw_sdeb sdeb 0 {0.15f*wire_scale*cap_scale}
