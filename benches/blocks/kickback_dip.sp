kickback_dip: slicer E's threshold read at its clock crossing on the I summer, and through 230 ohm

.include $ROOT/netlist/dfe.sp

* the lane's codes at ff_cold
.param tap=14 margin=57
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* CTLE level ramp set by the calibration run, and the reference's ramp over the same window
.param x_start=0 x_stop=0.4 ramp_start=1600p ramp_stop=9600p
.param level_start=0.113 level_stop=0.163

* supply and bias, started without an operating point as in dfe_settle.sp
vsup vdd 0 pwl(0 0 100p {vdd})
iiref 0 iref pwl(0 0 100p 20u)
xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen
vprecharge precharge 0 pwl(0 1 200p 1 210p 0)
bprecharge vbn 0 i = 0.1*v(precharge)*(v(vbn) - v(iref))

* Slicer E's margin DACs start near their settled bias, because from zero their gate-line decaps
* take 3 ns (ff_cold) to 6 ns (ss_cold, doubled wires) to charge and the threshold drifts with them.
* bias_n carries the bias because the margin is positive.
.ic v(xdfe.xmargin_e.bias)=0.34 v(xdfe.xmargin_e.bias_n)=0.34 v(xdfe.xmargin_e.bias_p)=0
.ic v(xref_margin.bias)=0.34 v(xref_margin.bias_n)=0.34 v(xref_margin.bias_p)=0

* 6.25 GHz clocks, 15 ps edges through 50 ohm, into clk_buf
vckp sckp 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
vckn sckn 0 pulse({vdd} 0 92.5p 15p 15p 65p 160p)
rckp sckp ckp 50
rckn sckn ckn 50
xclk ckp ckn ck_i ck_ib dck_i dck_ib vdd 0 clk_buf

* CTLE output: a level behind the summer's 470 ohm loads, ramped slowly
vx x 0 pwl(0 {x_start} {ramp_start} {x_start} {ramp_stop} {x_stop})
bctp ctp_src 0 v = {vdd-0.15} + v(x)/2
bctn ctn_src 0 v = {vdd-0.15} - v(x)/2
rctp ctp_src ctlep {470*res_scale}
rctn ctn_src ctlen {470*res_scale}

* codes: tap sign 0, trims 0, margin sign 0
vtap0 tap0 0 {vdd*code_bit(tap, 1)}
vtap1 tap1 0 {vdd*code_bit(tap, 2)}
vtap2 tap2 0 {vdd*code_bit(tap, 4)}
vtap3 tap3 0 {vdd*code_bit(tap, 8)}
vtap4 tap4 0 {vdd*code_bit(tap, 16)}
vm0 m0 0 {vdd*code_bit(margin, 1)}
vm1 m1 0 {vdd*code_bit(margin, 2)}
vm2 m2 0 {vdd*code_bit(margin, 4)}
vm3 m3 0 {vdd*code_bit(margin, 8)}
vm4 m4 0 {vdd*code_bit(margin, 16)}
vm5 m5 0 {vdd*code_bit(margin, 32)}

xdfe ctlep ctlen ck_i ck_ib
+ tap0 tap1 tap2 tap3 tap4 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ m0 m1 m2 m3 m4 m5 0 0
+ vbn di dib dq dqb de deb vdd 0 dfe

* lane wires
cw_vbn vbn 0 {0.15f*wire_scale*cap_scale}
cw_vcm_in vcm_in 0 {0.15f*wire_scale*cap_scale}
cw_vcm_sum vcm_sum 0 {0.15f*wire_scale*cap_scale}
cw_ctlep ctlep 0 {0.15f*wire_scale*cap_scale}
cw_ctlen ctlen 0 {0.15f*wire_scale*cap_scale}
cw_ck_i ck_i 0 {0.15f*wire_scale*cap_scale}
cw_ck_ib ck_ib 0 {0.15f*wire_scale*cap_scale}
cw_dck_i dck_i 0 {0.15f*wire_scale*cap_scale}
cw_dck_ib dck_ib 0 {0.15f*wire_scale*cap_scale}
cw_di di 0 {0.15f*wire_scale*cap_scale}
cw_dib dib 0 {0.15f*wire_scale*cap_scale}
cw_dq dq 0 {0.15f*wire_scale*cap_scale}
cw_dqb dqb 0 {0.15f*wire_scale*cap_scale}
cw_de de 0 {0.15f*wire_scale*cap_scale}
cw_deb deb 0 {0.15f*wire_scale*cap_scale}

* reference: a second slicer E driven through 230 ohm a side as in sa_slicer_threshold.sp,
* clocked by its own two-stage buffer so that it adds no load to ck_i
vaux vaux 0 {vdd}
rref_ck sckp ref_ck_in 50
nref_ck1p ref_ck_mid ref_ck_in vaux vaux pmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nref_ck1n ref_ck_mid ref_ck_in 0 0 nmos_lvt l=20n nfin=3 asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={2 * (3 * 27n + 34n)} pdej={2 * (3 * 27n + 34n)}
nref_ck2p ref_clk ref_ck_mid vaux vaux pmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
nref_ck2n ref_clk ref_ck_mid 0 0 nmos_lvt l=20n nfin=12 asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={2 * (12 * 27n + 34n)} pdej={2 * (12 * 27n + 34n)}
vlevel level 0 pwl(0 {level_start} {ramp_start} {level_start} {ramp_stop} {level_stop})
bref_p ref_sp 0 v = {vdd-0.15} + v(level)/2
bref_n ref_sn 0 v = {vdd-0.15} - v(level)/2
rref_p ref_sp ref_inp 230
rref_n ref_sn ref_inn 230
xref ref_inp ref_inn ref_clk ref_q ref_qb ref_xp ref_xn vdd 0 sa_slicer
xref_trim ref_xp ref_xn 0 0 0 0 0 0 vbn vdd 0 slicer_trim
xref_margin ref_xp ref_xn m0 m1 m2 m3 m4 m5 0 0 vbn vdd 0 margin_dac
cw_ref_xp ref_xp 0 {0.15f*wire_scale*cap_scale}
cw_ref_xn ref_xn 0 {0.15f*wire_scale*cap_scale}
cref_q ref_q 0 3f
cref_qb ref_qb 0 2f

.control
* slicer E's threshold at ff_cold (the lane run's e_threshold_mv), the centre of both ramps
let centre = 0.138
* calibration: a coarse ramp of the CTLE level, read at ten I crossings, because the summer
* compresses near the data level and two points would misplace the slow ramp
alterparam x_start = 0
alterparam x_stop = 0.4
alterparam ramp_start = 800p
alterparam ramp_stop = 2400p
reset
tran 1p 2500p 0 1p uic
let half = vecmax(v(vdd))/2
let sum_cal = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)
let x_cal = unitvec(10)*0
let s_cal = unitvec(10)*0
let t_search = 800p
let k = 0
while k < 10
  let t_i = -1
  meas tran t_i when v(ck_i)=$&half rise=1 td=$&t_search
  if t_i < t_search
    echo error: kickback_dip: no I clock crossing in the calibration run
    quit 1
  end
  meas tran x_k find v(x) at=$&t_i
  meas tran s_k find sum_cal at=$&t_i
  let x_cal[k] = x_k
  let s_cal[k] = s_k
  let t_search = t_i + 100p
  let k = k + 1
end

* CTLE levels that put the I summer 25 mV either side of the centre
let target_low = centre - 0.025
let target_high = centre + 0.025
let start = -1
let stop = -1
let k = 1
while k < 10
  let s_before = s_cal[k - 1]
  let s_after = s_cal[k]
  let x_slope = (x_cal[k] - x_cal[k - 1])/(s_after - s_before)
  if start < 0 & s_before <= target_low & s_after > target_low
    let start = x_cal[k - 1] + (target_low - s_before)*x_slope
  end
  if stop < 0 & s_before <= target_high & s_after > target_high
    let stop = x_cal[k - 1] + (target_high - s_before)*x_slope
  end
  let k = k + 1
end
if start < 0 | stop < 0
  echo error: kickback_dip: the I summer does not span the centre +- 25 mV over the calibration ramp
  quit 1
end

* the ramp: 50 I cycles across slicer E's threshold, after 1.6 ns for the DACs to settle
alterparam x_start = $&start
alterparam x_stop = $&stop
let level_low = centre - 0.025
let level_high = centre + 0.025
alterparam level_start = $&level_low
alterparam level_stop = $&level_high
alterparam ramp_start = 1600p
alterparam ramp_stop = 9600p
reset
tran 1p 9760p 0 1p uic

* crossings of each clock inside the ramp
let half = vecmax(v(vdd))/2
let cross_i = unitvec(50)*0
let cross_ref = unitvec(50)*0
let t_search = 1650p
let k = 0
while k < 50
  let t_i = -1
  let t_r = -1
  meas tran t_i when v(ck_i)=$&half rise=1 td=$&t_search
  meas tran t_r when v(ref_clk)=$&half rise=1 td=$&t_search
  if t_i < t_search | t_r < t_search
    echo error: kickback_dip: clock crossing $&k missing
    quit 1
  end
  let cross_i[k] = t_i
  let cross_ref[k] = t_r
  let t_search = t_search + 160p
  let k = k + 1
end

wrdata kickback.dat v(ck_i) v(xdfe.sum_i_p) v(xdfe.sum_i_n) v(de) v(deb) v(ref_clk) v(ref_inp) v(ref_inn) v(ref_q) v(ref_qb)
let cross_times = cross_i
let wave = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)
let decide = v(de) - v(deb)
.endc

.include $ROOT/benches/blocks/kickback_measure.sp

.control
let threshold_cross_mv = 1e3*threshold
let dip_mv = 1e3*dip_flip
let dip_max_mv = 1e3*dip_max
let ramp_step_mv = 1e3*step
let cross_times = cross_ref
let wave = v(ref_inp) - v(ref_inn)
let decide = v(ref_q) - v(ref_qb)
.endc

.include $ROOT/benches/blocks/kickback_measure.sp

.control
let threshold_ref_mv = 1e3*threshold
let dip_ref_mv = 1e3*dip_flip
let threshold_shift_mv = threshold_cross_mv - threshold_ref_mv
print threshold_cross_mv threshold_ref_mv threshold_shift_mv
print dip_mv dip_max_mv dip_ref_mv ramp_step_mv
echo kickback_dip_done
.endc
.end
