* dfe_settle: last entry of the other summer's output into 10 % of its tap step
.control
* inputs, zero where missing
let ncase = 0
let ncase = length(case_clock)
let nend = 0
let nend = length(case_end)
let nfinal = 0
let nfinal = length(case_final)
let nwhich = 0
let nwhich = length(case_measure_q)
let nsign = 0
let nsign = length(case_sign)
let ngroup = 0
let ngroup = length(case_group)
let nwave = 0
let nwave = length(wave_i) * length(wave_q)
if ncase < 2 | nwave < 2 | nend <> ncase | nfinal <> ncase | nwhich <> ncase | nsign <> ncase | ngroup <> ncase
  echo error: dfe_settle_measure: missing or mismatched inputs, or fewer than two cases
  quit 1
end

let case_settle = unitvec(ncase)*0
let case_step = unitvec(ncase)*0
let t_first = time[0]
let t_last = time[length(time) - 1]
let settle_ok = 1
let k = 0
while k < ncase
  let t_start = case_clock[k]
  let t_stop = case_end[k]
  let t_final = case_final[k]
  let case_number = k + 1
  if t_start <= t_first | t_stop <= t_start | t_final < t_stop | t_final > t_last
    echo error: dfe_settle_measure: case $&case_number has its times out of order or outside the run
    quit 1
  end

  * other summer's output, before the step and settled
  let wave = case_measure_q[k]*wave_q + (1 - case_measure_q[k])*wave_i
  meas tran v_before find wave at=$&t_start
  meas tran v_final find wave at=$&t_final
  meas tran v_stop find wave at=$&t_stop
  let step = v_final - v_before
  let band = 0.1*abs(step)
  let case_step[k] = step

  * outside the window counts as outside the band, so the last falling crossing is the last entry
  let window = (time ge t_start) & (time le t_stop)
  let deviation = (abs(wave - v_final) - band)*window + (1 - window)
  let t_entry = -1
  if step*case_sign[k] <= 0
    echo error: dfe_settle_measure: case $&case_number tap step has the wrong sign or is zero
    let settle_ok = 0
  else
    if abs(v_stop - v_final) >= band
      echo error: dfe_settle_measure: case $&case_number never settles into its band before $&t_stop
      let settle_ok = 0
    else
      meas tran t_entry when deviation=0 fall=last
      if t_entry < t_start
        echo error: dfe_settle_measure: case $&case_number has no entry into its band
        let settle_ok = 0
      else
        let case_settle[k] = t_entry - t_start
      end
    end
  end
  let k = k + 1
end

if settle_ok < 1
  quit 1
end

* worst of each group, at least two groups long
let group_worst = vector(max(vecmax(case_group) + 1, 2))*0
let k = 0
while k < ncase
  let group = case_group[k]
  let group_worst[group] = max(group_worst[group], case_settle[k])
  let k = k + 1
end
.endc
