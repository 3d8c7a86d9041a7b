dfe_settle: deciding slicer's clock to the other summer's tap step within 10 %

.include $ROOT/netlist/dfe.sp

* the row's tap (the largest the lane trains), then full scale
.param tap_first=18 tap_second=31
.func tap_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* CTLE differential levels, set by the control block (xd1 only in the calibration run)
.param xp1=0 xh1=0 xp2=0 xh2=0 xp3=0 xh3=0 xp4=0 xh4=0 xp5=0 xh5=0 xp6=0 xh6=0 xd1=0

* supply and bias, started without an operating point
* The dfe level has no operating point at ss_cold, so every run starts with uic from a 100 ps
* supply ramp. vbn is driven from iref until 200 ps, because bias_gen filters it over 20 ns.
vsup vdd 0 pwl(0 0 100p {vdd})
iiref 0 iref pwl(0 0 100p 20u)
xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen
vprecharge precharge 0 pwl(0 1 200p 1 210p 0)
bprecharge vbn 0 i = 0.1*v(precharge)*(v(vbn) - v(iref))

* 6.25 GHz clocks, 15 ps edges through 50 ohm; ck_i rises near 122 ps, then every 160 ps
* The clocks are the trapezoids of pulse(0 vdd 92.5p 15p 15p 65p 160p) written as B sources,
* which set no breakpoints. vmark puts back the breakpoints of the source edges behind every
* clock edge that the deck times, so those edges keep the time points of a pulse source.
bckp sckp 0 v = {vdd}*(time > 92.5p)*max(0, min(min(1, (time - 92.5p - 160p*floor((time - 92.5p)/160p))/15p),
+ (95p - (time - 92.5p - 160p*floor((time - 92.5p)/160p)))/15p))
bckn sckn 0 v = {vdd}*(1 - (time > 92.5p)*max(0, min(min(1, (time - 92.5p - 160p*floor((time - 92.5p)/160p))/15p),
+ (95p - (time - 92.5p - 160p*floor((time - 92.5p)/160p)))/15p)))
vmark mark 0 pwl(0 0 252.5p 0 267.5p 1 412.5p 1 427.5p 0 492.5p 0 507.5p 1 572.5p 1 587.5p 0
+ 972.5p 0 987.5p 1 1052.5p 1 1067.5p 0 1532.5p 0 1547.5p 1 1612.5p 1 1627.5p 0
+ 2092.5p 0 2107.5p 1 2172.5p 1 2187.5p 0 2652.5p 0 2667.5p 1 2732.5p 1 2747.5p 0
+ 3212.5p 0 3227.5p 1 3292.5p 1 3307.5p 0)
rmark mark 0 1k
rckp sckp ckp 50
rckn sckn ckn 50
xclk ckp ckn ck_i ck_ib dck_i dck_ib vdd 0 clk_buf

* CTLE output: a level source behind the summer's 470 ohm loads
* Six cases of 560 ps, deciding I, Q, I, Q, I, Q at 442 + 560k ps: decisions 1, 1, 0, 0 at the
* row's code, then 1, 0 at full scale. A case holds its pre level from just after its own
* slicer's sample 320 ps ahead, then its hold level from just after the other slicer's sample
* 80 ps ahead until that slicer's sample 240 ps after.
* pwl in a B source extrapolates its last segment, so each ends on a flat one past the run.
bx x 0 v = pwl(time, 0, {xp1}, 382p, {xp1}, 402p, {xh1}, 542p, {xh1},
+ 562p, {xh1+xd1}, 702p, {xh1+xd1}, 722p, {xp2}, 942p, {xp2},
+ 962p, {xh2}, 1262p, {xh2}, 1282p, {xp3}, 1502p, {xp3},
+ 1522p, {xh3}, 1822p, {xh3}, 1842p, {xp4}, 2062p, {xp4},
+ 2082p, {xh4}, 2382p, {xh4}, 2402p, {xp5}, 2622p, {xp5},
+ 2642p, {xh5}, 2942p, {xh5}, 2962p, {xp6}, 3182p, {xp6},
+ 3202p, {xh6}, 10n, {xh6})
bctp ctp_src 0 v = {vdd-0.15} + v(x)/2
bctn ctn_src 0 v = {vdd-0.15} - v(x)/2
rctp ctp_src ctlep {470*res_scale}
rctn ctn_src ctlen {470*res_scale}

* tap magnitude, sign 0; the code steps after the fourth case
btap0 tap0 0 v = pwl(time, 0, {vdd*tap_bit(tap_first, 1)}, 2382p, {vdd*tap_bit(tap_first, 1)}, 2392p, {vdd*tap_bit(tap_second, 1)}, 10n, {vdd*tap_bit(tap_second, 1)})
btap1 tap1 0 v = pwl(time, 0, {vdd*tap_bit(tap_first, 2)}, 2382p, {vdd*tap_bit(tap_first, 2)}, 2392p, {vdd*tap_bit(tap_second, 2)}, 10n, {vdd*tap_bit(tap_second, 2)})
btap2 tap2 0 v = pwl(time, 0, {vdd*tap_bit(tap_first, 4)}, 2382p, {vdd*tap_bit(tap_first, 4)}, 2392p, {vdd*tap_bit(tap_second, 4)}, 10n, {vdd*tap_bit(tap_second, 4)})
btap3 tap3 0 v = pwl(time, 0, {vdd*tap_bit(tap_first, 8)}, 2382p, {vdd*tap_bit(tap_first, 8)}, 2392p, {vdd*tap_bit(tap_second, 8)}, 10n, {vdd*tap_bit(tap_second, 8)})
btap4 tap4 0 v = pwl(time, 0, {vdd*tap_bit(tap_first, 16)}, 2382p, {vdd*tap_bit(tap_first, 16)}, 2392p, {vdd*tap_bit(tap_second, 16)}, 10n, {vdd*tap_bit(tap_second, 16)})

* dfe level, trims and margin at 0
xdfe ctlep ctlen ck_i ck_ib
+ tap0 tap1 tap2 tap3 tap4 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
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

.control
* cases: deciding slicer (1 for I, whose decision steps the Q summer), decision, code
compose measure_q values 1 0 1 0 1 0
compose decision values 1 1 0 0 1 0
compose code_index values 0 0 0 0 1 1
compose code values 18 31
let target = 0.01
let target_previous = 0.15

* first guesses: summer gain 1.6, tap LSB 3 mV
let hold = (target - 3m*code)/1.6
let pre = (-target_previous - 3m*code)/1.6
let gain_local = code*0 + 1.6

* Vectors kept across runs are made before the first run, because a vector made after a run
* belongs to that run's plot and is lost at the next one.
let half = 0
let tc = -1
let tp = -1
let tn = -1
let s_now = 0
let s_previous = 0
let s_next = 0
let level_pre = vector(6)*0
let level_hold = vector(6)*0
let gain_case = vector(6)*0
let nominal = vector(6)*560p + 442p
let case_clock = vector(6)*0
let previous = vector(6)*0
let sample = vector(6)*0
let sample_error = 1
let runs = 0
let calibration_stop = 690p
let calibration_margin = 1

* one short run at each code: the first case, then 5 mV more at the next I sample for the local gain
* The run stops at 690 ps, which holds the third ck_i edge (about 610 ps at ss_hot with junctions)
* with tens of ps to spare and ends before the input leaves its hold level at 702 ps.
let j = 0
while j < 2
  let code_j = code[j]
  let pre_j = pre[j]
  let hold_j = hold[j]
  alterparam tap_first = $&code_j
  alterparam xp1 = $&pre_j
  alterparam xh1 = $&hold_j
  alterparam xd1 = 5m
  reset
  tran 2p $&calibration_stop 0 2p uic
  let half = vecmax(v(vdd))/2
  let tp = -1
  let tc = -1
  let tn = -1
  meas tran tp when v(ck_i)=$&half rise=1 td=240p
  meas tran tc when v(ck_i)=$&half rise=1 td=400p
  meas tran tn when v(ck_i)=$&half rise=1 td=560p
  if tp < 240p | tc < 400p | tn < 560p
    echo error: dfe_settle: no slicer clock in the calibration run at code $&code_j
    quit 1
  end
  let calibration_margin = min(calibration_margin, calibration_stop - tn)
  let sum_i = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)
  meas tran s_previous find sum_i at=$&tp
  meas tran s_now find sum_i at=$&tc
  meas tran s_next find sum_i at=$&tn
  let gain_near = (s_next - s_now)/5m
  let gain_wide = (s_now - s_previous)/(hold_j - pre_j)
  if gain_near < 0.5 | gain_wide < 0.5
    echo error: dfe_settle: summer gain $&gain_near near 10 mV, $&gain_wide over the bit, at code $&code_j
    quit 1
  end
  let gain_local[j] = gain_near
  let hold[j] = hold_j + (target - s_now)/gain_near
  let pre[j] = pre_j + (-target_previous - s_previous)/gain_wide
  let j = j + 1
end
alterparam tap_first = 18
alterparam xd1 = 0

* the other cases mirror the first
let k = 0
while k < 6
  let j = code_index[k]
  let sign = 2*decision[k] - 1
  let level_pre[k] = pre[j]*sign
  let level_hold[k] = hold[j]*sign
  let gain_case[k] = gain_local[j]
  let k = k + 1
end

* whole runs until every deciding sample is within 1 mV of 10 mV, three at most
while sample_error > 1m
  if runs >= 3
    echo error: dfe_settle: deciding samples still $&sample_error V from 10 mV after three runs
    quit 1
  end
  let k = 0
  while k < 6
    let n = k + 1
    let value_pre = level_pre[k]
    let value_hold = level_hold[k]
    alterparam xp$&n = $&value_pre
    alterparam xh$&n = $&value_hold
    let k = k + 1
  end
  reset
  tran 2p 3480p 0 2p uic
  let runs = runs + 1

  let half = vecmax(v(vdd))/2
  let sum_i = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)
  let sum_q = v(xdfe.sum_q_p) - v(xdfe.sum_q_n)
  let sample_error = 0
  let k = 0
  while k < 6
    let n = k + 1
    let t_back = nominal[k] - 40p
    let t_previous = nominal[k] - 200p
    let tc = -1
    let tp = -1
    if measure_q[k] > 0.5
      meas tran tc when v(ck_i)=$&half rise=1 td=$&t_back
      meas tran tp when v(ck_i)=$&half rise=1 td=$&t_previous
      let own = sum_i
    else
      meas tran tc when v(ck_ib)=$&half rise=1 td=$&t_back
      meas tran tp when v(ck_ib)=$&half rise=1 td=$&t_previous
      let own = sum_q
    end
    if tc < t_back | tp < t_previous
      echo error: dfe_settle: no deciding clock edge for case $&n
      quit 1
    end
    meas tran s_now find own at=$&tc
    meas tran s_previous find own at=$&tp
    let case_clock[k] = tc
    let previous[k] = s_previous
    let sample[k] = s_now
    let sign = 2*decision[k] - 1
    let sample_error = max(sample_error, abs(s_now - target*sign))
    let gain_wide = (s_now - s_previous)/(level_hold[k] - level_pre[k])
    let level_hold[k] = level_hold[k] + (target*sign - s_now)/gain_case[k]
    let level_pre[k] = level_pre[k] - (target_previous*sign + s_previous)/gain_wide
    let k = k + 1
  end
end

* decisions, clock to SR output, clock edges, and the window of each case
let case_end = vector(6)*0
let case_final = case_clock + 225p
let case_sign = 1 - 2*decision
let case_measure_q = measure_q
let case_group = code_index
let wave_i = sum_i
let wave_q = sum_q
let tcq = vector(6)*0
let ck_rise = vector(6)*0
let low = 0.2*half
let high = 1.8*half
let k = 0
while k < 6
  let n = k + 1
  let t_clock = case_clock[k]
  let t_edge = t_clock - 20p
  let t_other = t_clock + 40p
  let t_early = t_clock + 70p
  let t_late = t_clock + 225p
  let t_end = -1
  let t_q = -1
  let t_qb = -1
  let rise = -1
  if measure_q[k] > 0.5
    meas tran t_end when v(ck_ib)=$&half rise=1 td=$&t_other
    meas tran t_q when v(di)=$&half cross=1 td=$&t_clock
    meas tran t_qb when v(dib)=$&half cross=1 td=$&t_clock
    meas tran rise trig v(ck_i) val=$&low rise=1 td=$&t_edge targ v(ck_i) val=$&high rise=1 td=$&t_edge
    let own_decision = v(di) - v(dib)
  else
    meas tran t_end when v(ck_i)=$&half rise=1 td=$&t_other
    meas tran t_q when v(dq)=$&half cross=1 td=$&t_clock
    meas tran t_qb when v(dqb)=$&half cross=1 td=$&t_clock
    meas tran rise trig v(ck_ib) val=$&low rise=1 td=$&t_edge targ v(ck_ib) val=$&high rise=1 td=$&t_edge
    let own_decision = v(dq) - v(dqb)
  end
  meas tran before find own_decision at=$&t_clock
  meas tran early find own_decision at=$&t_early
  meas tran late find own_decision at=$&t_late
  let sign = 2*decision[k] - 1
  if before*sign > -half | early*sign < half | late*sign < half
    echo error: dfe_settle: case $&n did not decide as intended
    quit 1
  end
  if t_end < t_clock | t_q < t_clock | t_qb < t_clock | rise < 0
    echo error: dfe_settle: case $&n has a missing clock or output edge
    quit 1
  end
  let case_end[k] = t_end
  let tcq[k] = max(t_q, t_qb) - t_clock
  let ck_rise[k] = rise
  let k = k + 1
end
.endc

.include $ROOT/benches/blocks/dfe_settle_measure.sp

.control
* the row's code
let settle_ps = 1e12*group_worst[0]
let settle_i_to_q_one_ps = 1e12*case_settle[0]
let settle_q_to_i_one_ps = 1e12*case_settle[1]
let settle_i_to_q_zero_ps = 1e12*case_settle[2]
let settle_q_to_i_zero_ps = 1e12*case_settle[3]
let tap_step_i_to_q_one_mv = 1e3*case_step[0]
let tap_step_q_to_i_one_mv = 1e3*case_step[1]
let tap_step_i_to_q_zero_mv = 1e3*case_step[2]
let tap_step_q_to_i_zero_mv = 1e3*case_step[3]
let tcq_ps = 1e12*vecmax(tcq[0,3])
let tcq_i_one_ps = 1e12*tcq[0]
let tcq_q_one_ps = 1e12*tcq[1]
let tcq_i_zero_ps = 1e12*tcq[2]
let tcq_q_zero_ps = 1e12*tcq[3]
let ck_rise_ps = 1e12*vecmax(ck_rise)
let sample_min_mv = 1e3*vecmin(abs(sample))
let sample_max_mv = 1e3*vecmax(abs(sample))
let previous_min_mv = 1e3*vecmin(abs(previous[0,3]))
let level_runs = runs
let calibration_margin_ps = 1e12*calibration_margin
print settle_ps settle_i_to_q_one_ps settle_q_to_i_one_ps settle_i_to_q_zero_ps settle_q_to_i_zero_ps
print tap_step_i_to_q_one_mv tap_step_q_to_i_one_mv tap_step_i_to_q_zero_mv tap_step_q_to_i_zero_mv
print tcq_ps tcq_i_one_ps tcq_q_one_ps tcq_i_zero_ps tcq_q_zero_ps ck_rise_ps
print sample_min_mv sample_max_mv previous_min_mv level_runs calibration_margin_ps

* full scale
let settle_full_scale_ps = 1e12*group_worst[1]
let settle_full_scale_i_to_q_one_ps = 1e12*case_settle[4]
let settle_full_scale_q_to_i_zero_ps = 1e12*case_settle[5]
let tap_step_full_scale_i_to_q_one_mv = 1e3*case_step[4]
let tap_step_full_scale_q_to_i_zero_mv = 1e3*case_step[5]
let tcq_full_scale_ps = 1e12*vecmax(tcq[4,5])
let previous_full_scale_min_mv = 1e3*vecmin(abs(previous[4,5]))
print settle_full_scale_ps settle_full_scale_i_to_q_one_ps settle_full_scale_q_to_i_zero_ps
print tap_step_full_scale_i_to_q_one_mv tap_step_full_scale_q_to_i_zero_mv tcq_full_scale_ps previous_full_scale_min_mv
echo dfe_settle_done
.endc
.end
