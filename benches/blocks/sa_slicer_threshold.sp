sa_slicer threshold: decisions over repeated 6.25 GHz cycles at one input level, slicer E with its DACs
.param vdiff=0
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0
.param m0=0 m1=0 m2=0 m3=0 m4=0 m5=0 m6=0 m7=0

* supplies and bias
vsup vdd 0 {vdd}
vaux vaux 0 {vdd}
iref vaux vbn 20u
nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}
* the eight-high DAC references need more Newton steps at ss_cold
.options itl1=500

* clock: 15 ps source edges through 50 ohm, then a two-stage buffer
vck ck_src 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
rck ck_src ck_in 50
nck1p ck_mid ck_in vaux vaux pmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck1n ck_mid ck_in 0 0 nmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nck2p clk ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nck2n clk ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}

* summer output, 230 ohm a side
vcm cm 0 {vdd-0.15}
vdp sp cm {vdiff/2}
vdn cm sn {vdiff/2}
rsp sp inp 230
rsn sn inn 230

xdut inp inn clk q qb xp xn vdd 0 sa_slicer
xtrim xp xn tr0 tr1 tr2 tr3 tr4 tr5 vbn vdd 0 slicer_trim
xmargin xp xn mg0 mg1 mg2 mg3 mg4 mg5 mg6 mg7 vbn vdd 0 margin_dac
cwxp xp 0 {0.15f*wire_scale*cap_scale}
cwxn xn 0 {0.15f*wire_scale*cap_scale}

* codes
vtr0 tr0 0 {t0*vdd}
vtr1 tr1 0 {t1*vdd}
vtr2 tr2 0 {t2*vdd}
vtr3 tr3 0 {t3*vdd}
vtr4 tr4 0 {t4*vdd}
vtr5 tr5 0 {t5*vdd}
vmg0 mg0 0 {m0*vdd}
vmg1 mg1 0 {m1*vdd}
vmg2 mg2 0 {m2*vdd}
vmg3 mg3 0 {m3*vdd}
vmg4 mg4 0 {m4*vdd}
vmg5 mg5 0 {m5*vdd}
vmg6 mg6 0 {m6*vdd}
vmg7 mg7 0 {m7*vdd}

* tap pair and deserialiser loads
cq q 0 3f
cqb qb 0 2f

* decisions 120 ps after the rising edges of cycles 2 to 5
.control
tran 0.5p 1040p
meas tran q2 find v(q) at=540p
meas tran q3 find v(q) at=700p
meas tran q4 find v(q) at=860p
meas tran q5 find v(q) at=1020p
meas tran qb2 find v(qb) at=540p
meas tran qb3 find v(qb) at=700p
meas tran qb4 find v(qb) at=860p
meas tran qb5 find v(qb) at=1020p
.endc
.end
