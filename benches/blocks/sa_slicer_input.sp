sa_slicer input capacitance and kickback into a 230 ohm summer output, slicer E with its DACs at code 0

* supplies and bias
vsup vdd 0 {vdd}
vaux vaux 0 {vdd}
vbias vbias 0 {vdd}
iref vbias vbn 20u
nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}
* the eight-high DAC references need more Newton steps at ss_cold
.options itl1=500

* capacitance: small-signal drive on inp with inn held, clock held low (reset) or high (decided)
.param clk_level=0
vclk clka 0 dc {clk_level*vdd} ac 0
vina ina 0 dc {vdd-0.15+0.005} ac 1
vinb inb 0 dc {vdd-0.15-0.005}
xac ina inb clka qa qba xpa xna vdd 0 sa_slicer
xtrima xpa xna 0 0 0 0 0 0 vbn vdd 0 slicer_trim
xmargina xpa xna 0 0 0 0 0 0 0 0 vbn vdd 0 margin_dac
cwxpa xpa 0 {0.15f*wire_scale*cap_scale}
cwxna xna 0 {0.15f*wire_scale*cap_scale}
cqa qa 0 3f
cqba qba 0 2f

* kickback: 10 mV held through 230 ohm a side, clocked at 6.25 GHz
vck ck_src 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
rck ck_src ck_in 50
nck1p ck_mid ck_in vaux vaux pmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck1n ck_mid ck_in 0 0 nmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck2p clk ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck2n clk ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
vsp sp 0 {vdd-0.15+0.005}
vsn sn 0 {vdd-0.15-0.005}
rsp sp inp 230
rsn sn inn 230
xdut inp inn clk q qb xp xn vdd 0 sa_slicer
xtrim xp xn 0 0 0 0 0 0 vbn vdd 0 slicer_trim
xmargin xp xn 0 0 0 0 0 0 0 0 vbn vdd 0 margin_dac
cwxp xp 0 {0.15f*wire_scale*cap_scale}
cwxn xn 0 {0.15f*wire_scale*cap_scale}
cq q 0 3f
cqb qb 0 2f

.control
ac lin 1 6.25g 6.25g
let cin_reset_ff = 1e15*abs(imag(i(vina)))/(2*pi*6.25e9)
print cin_reset_ff
alterparam clk_level=1
reset
ac lin 1 6.25g 6.25g
let cin_eval_ff = 1e15*abs(imag(i(vina)))/(2*pi*6.25e9)
print cin_eval_ff
alter vina acmag=0
alter vclk acmag=1
ac lin 1 6.25g 6.25g
let cclk_high_ff = 1e15*abs(imag(i(vclk)))/(2*pi*6.25e9)
print cclk_high_ff
alterparam clk_level=0
reset
alter vina acmag=0
alter vclk acmag=1
ac lin 1 6.25g 6.25g
let cclk_low_ff = 1e15*abs(imag(i(vclk)))/(2*pi*6.25e9)
print cclk_low_ff
alterparam clk_level=0
reset
tran 0.5p 1060p
let kick_cm = (v(inp)+v(inn))/2 - (v(sp)+v(sn))/2
let kick_diff = (v(inp)-v(inn)) - (v(sp)-v(sn))
meas tran kick_cm_max max kick_cm from=420p to=1060p
meas tran kick_cm_min min kick_cm from=420p to=1060p
meas tran kick_diff_max max kick_diff from=420p to=1060p
meas tran kick_diff_min min kick_diff from=420p to=1060p
meas tran kick_diff_at_edge find kick_diff at=900p
meas tran clk_charge integ i(vaux) from=420p to=1060p
.endc
.end
