sa_slicer clock to output at 10 mV after a large opposite bit, slicer E with its DACs at code 0

* supplies and bias; the slicers run from vsup and vsup_low, the bench from vaux
vsup vdd 0 {vdd}
vsup_low vdd_low 0 {vdd}
vaux vaux 0 {vdd}
vbias vbias 0 {vdd}
iref vbias vbn 20u
nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}
* the eight-high DAC references need more Newton steps at ss_cold
.options itl1=500

* clock: 15 ps source edges through 50 ohm, then a two-stage buffer for each slicer
vck ck_src 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
rck ck_src ck_in 50
nck1p ck_mid ck_in vaux vaux pmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck1n ck_mid ck_in 0 0 nmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck2p clk ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck2n clk ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck3p clk_low ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck3n clk_low ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}

* summer output: 230 ohm a side, 20 ps edges, input changes at the falling clock edge
* bits per cycle: +300, -300, +10, +300, -10, -300, +10, +300 mV
.param vcm_low=0.05
vcm cm 0 {vdd-0.15}
vcml cml 0 {vdd-0.15-vcm_low}
vdp sp cm pwl(0 0.15 180p 0.15 200p -0.15 340p -0.15 360p 0.005 500p 0.005 520p 0.15
+ 660p 0.15 680p -0.005 820p -0.005 840p -0.15 980p -0.15 1000p 0.005 1140p 0.005 1160p 0.15)
vdn cm sn pwl(0 0.15 180p 0.15 200p -0.15 340p -0.15 360p 0.005 500p 0.005 520p 0.15
+ 660p 0.15 680p -0.005 820p -0.005 840p -0.15 980p -0.15 1000p 0.005 1140p 0.005 1160p 0.15)
vdpl spl cml pwl(0 0.15 180p 0.15 200p -0.15 340p -0.15 360p 0.005 500p 0.005 520p 0.15
+ 660p 0.15 680p -0.005 820p -0.005 840p -0.15 980p -0.15 1000p 0.005 1140p 0.005 1160p 0.15)
vdnl cml snl pwl(0 0.15 180p 0.15 200p -0.15 340p -0.15 360p 0.005 500p 0.005 520p 0.15
+ 660p 0.15 680p -0.005 820p -0.005 840p -0.15 980p -0.15 1000p 0.005 1140p 0.005 1160p 0.15)
rsp sp inp 230
rsn sn inn 230
rspl spl inpl 230
rsnl snl innl 230

* slicer E at the nominal input common mode
xdut inp inn clk q qb xp xn vdd 0 sa_slicer
xtrim xp xn 0 0 0 0 0 0 vbn vdd 0 slicer_trim
xmargin xp xn 0 0 0 0 0 0 0 0 vbn vdd 0 margin_dac
cwxp xp 0 {0.15f*wire_scale*cap_scale}
cwxn xn 0 {0.15f*wire_scale*cap_scale}
cq q 0 3f
cqb qb 0 2f

* the same, 50 mV lower
xdutl inpl innl clk_low ql qbl xpl xnl vdd_low 0 sa_slicer
xtriml xpl xnl 0 0 0 0 0 0 vbn vdd_low 0 slicer_trim
xmarginl xpl xnl 0 0 0 0 0 0 0 0 vbn vdd_low 0 margin_dac
cwxpl xpl 0 {0.15f*wire_scale*cap_scale}
cwxnl xnl 0 {0.15f*wire_scale*cap_scale}
cql ql 0 3f
cqbl qbl 0 2f

* cycle 2 decides +10 mV after -150 mV (q rises), cycle 4 decides -10 mV after +150 mV (q falls)
.control
tran 0.5p 1400p
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = 0.9*v(vdd)[0]
meas tran tcq_q_rise trig v(clk) val=$&half rise=1 td=400p targ v(q) val=$&half rise=1 td=400p
meas tran tcq_qb_fall trig v(clk) val=$&half rise=1 td=400p targ v(qb) val=$&half fall=1 td=400p
meas tran tcq_q_fall trig v(clk) val=$&half rise=1 td=720p targ v(q) val=$&half fall=1 td=720p
meas tran tcq_qb_rise trig v(clk) val=$&half rise=1 td=720p targ v(qb) val=$&half rise=1 td=720p
meas tran tcq_low_q_rise trig v(clk_low) val=$&half rise=1 td=400p targ v(ql) val=$&half rise=1 td=400p
meas tran tcq_low_qb_fall trig v(clk_low) val=$&half rise=1 td=400p targ v(qbl) val=$&half fall=1 td=400p
meas tran tcq_low_q_fall trig v(clk_low) val=$&half rise=1 td=720p targ v(ql) val=$&half fall=1 td=720p
meas tran tcq_low_qb_rise trig v(clk_low) val=$&half rise=1 td=720p targ v(qbl) val=$&half rise=1 td=720p
meas tran clk_rise trig v(clk) val=$&low rise=1 td=400p targ v(clk) val=$&high rise=1 td=400p
compose tcq_all values tcq_q_rise tcq_qb_fall tcq_q_fall tcq_qb_rise tcq_low_q_rise tcq_low_qb_fall tcq_low_q_fall tcq_low_qb_rise
let tcq_worst_ps = 1e12*vecmax(tcq_all)
print tcq_worst_ps
.endc
.end
