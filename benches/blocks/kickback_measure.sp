* kickback: threshold and dip read at each clock crossing of a rising ramp
.control
* inputs, zero where missing
let ncross = 0
let ncross = length(cross_times)
let nwave = 0
let nwave = length(wave) * length(decide)
if ncross < 4 | nwave < 2
  echo error: kickback_measure: missing inputs or fewer than four crossings
  quit 1
end
if cross_times[0] < time[0] | cross_times[ncross - 1] + 70p > time[length(time) - 1]
  echo error: kickback_measure: a crossing lies outside the waveform
  quit 1
end

* each crossing: the sample, the lowest value over the next 10 ps, the decision 70 ps on
let sample = unitvec(ncross)*0
let lowest = unitvec(ncross)*0
let decision = unitvec(ncross)*0
let k = 0
while k < ncross
  let t_cross = cross_times[k]
  let t_window = t_cross + 10p
  let t_decided = t_cross + 70p
  let s_cross = 0
  let s_low = 0
  let s_decided = 0
  meas tran s_cross find wave at=$&t_cross
  meas tran s_low min wave from=$&t_cross to=$&t_window
  meas tran s_decided find decide at=$&t_decided
  let sample[k] = s_cross
  let lowest[k] = s_low
  let decision[k] = s_decided
  let k = k + 1
end

* one flip from 0 to 1 along the ramp, read between the last 0 and the first 1
let flips = 0
let flip_at = -1
let k = 1
while k < ncross
  if decision[k - 1] * decision[k] <= 0
    let flips = flips + 1
    let flip_at = k
  end
  let k = k + 1
end
if flips <> 1
  echo error: kickback_measure: $&flips decision changes along the ramp, not one
  quit 1
end
if decision[0] >= 0 | sample[flip_at] <= sample[flip_at - 1]
  echo error: kickback_measure: the ramp does not rise through the threshold from below
  quit 1
end
let threshold = (sample[flip_at - 1] + sample[flip_at])/2
let dip = sample - lowest
let dip_flip = (dip[flip_at - 1] + dip[flip_at])/2
let dip_max = vecmax(dip)
let step = sample[flip_at] - sample[flip_at - 1]
.endc
