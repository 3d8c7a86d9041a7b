sa_slicer supply current at 6.25 GHz with data toggling every cycle

* supplies and bias; each slicer and its DACs run from their own source
vsup_e vdd_e 0 {vdd}
vsup_i vdd_i 0 {vdd}
vsup_z vdd_z 0 {vdd}
vaux vaux 0 {vdd}
vbias vbias 0 {vdd}
iref vbias vbn 20u
nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}
* the eight-high DAC references need more Newton steps at ss_cold
.options itl1=500

* clock buffer for each slicer, from vaux
vck ck_src 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
rck ck_src ck_in 50
nck1p ck_mid ck_in vaux vaux pmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck1n ck_mid ck_in 0 0 nmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck2p clk_e ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck2n clk_e ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck3p clk_i ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck3n clk_i ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck4p clk_z ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck4n clk_z ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}

* data +-100 mV toggling at the falling clock edge, 230 ohm a side, one source pair for each slicer
vcm cm 0 {vdd-0.15}
vdp sp cm pulse(0.05 -0.05 180p 20p 20p 140p 320p)
vdn cm sn pulse(0.05 -0.05 180p 20p 20p 140p 320p)
rsp_e sp inp_e 230
rsn_e sn inn_e 230
rsp_i sp inp_i 230
rsn_i sn inn_i 230
rsp_z sp inp_z 230
rsn_z sn inn_z 230

* slicer E: trim +5, margin +40 (about 45 mV at tt)
xslice_e inp_e inn_e clk_e q_e qb_e xp_e xn_e vdd_e 0 sa_slicer
xtrim_e xp_e xn_e vdd_e 0 vdd_e 0 0 0 vbn vdd_e 0 slicer_trim
xmargin_e xp_e xn_e 0 0 0 vdd_e 0 vdd_e 0 0 vbn vdd_e 0 margin_dac
* slicer I or Q: trim +5
xslice_i inp_i inn_i clk_i q_i qb_i xp_i xn_i vdd_i 0 sa_slicer
xtrim_i xp_i xn_i vdd_i 0 vdd_i 0 0 0 vbn vdd_i 0 slicer_trim
* dummy E: every code at zero
xslice_z inp_z inn_z clk_z q_z qb_z xp_z xn_z vdd_z 0 sa_slicer
xtrim_z xp_z xn_z 0 0 0 0 0 0 vbn vdd_z 0 slicer_trim
xmargin_z xp_z xn_z 0 0 0 0 0 0 0 0 vbn vdd_z 0 margin_dac

cwxp_e xp_e 0 {0.15f*wire_scale*cap_scale}
cwxn_e xn_e 0 {0.15f*wire_scale*cap_scale}
cwxp_i xp_i 0 {0.15f*wire_scale*cap_scale}
cwxn_i xn_i 0 {0.15f*wire_scale*cap_scale}
cwxp_z xp_z 0 {0.15f*wire_scale*cap_scale}
cwxn_z xn_z 0 {0.15f*wire_scale*cap_scale}
cq_e q_e 0 1f
cqb_e qb_e 0 1f
cq_i q_i 0 3f
cqb_i qb_i 0 2f
cq_z q_z 0 1f
cqb_z qb_z 0 1f

* average over eight cycles after start-up
.control
tran 0.5p 1700p
meas tran i_e avg i(vsup_e) from=420p to=1700p
meas tran i_i avg i(vsup_i) from=420p to=1700p
meas tran i_z avg i(vsup_z) from=420p to=1700p
meas tran i_clock avg i(vaux) from=420p to=1700p
let slicer_e_uw = -1e6*i_e*v(vdd_e)[0]
let slicer_i_uw = -1e6*i_i*v(vdd_i)[0]
let slicer_dummy_uw = -1e6*i_z*v(vdd_z)[0]
let four_slicers_uw = slicer_e_uw + 2*slicer_i_uw + slicer_dummy_uw
print slicer_e_uw
print slicer_i_uw
print slicer_dummy_uw
print four_slicers_uw
let clock_buffers_uw = -1e6*i_clock*v(vaux)[0]
print clock_buffers_uw
.endc
.end
