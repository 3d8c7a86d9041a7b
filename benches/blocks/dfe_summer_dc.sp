dfe_summer linearity and tap transfer

.param vcm_in={vdd-0.15}
.param rsource=100

* bias: 20 uA into a 4-fin diode, as bias_gen makes vbn
Iref vdd vbn 20u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}

Vdd vdd 0 {vdd}
Vsum vdd_sum 0 {vdd}

* differential input around the CTLE output common mode
Vdiff diff 0 0
Binp inp_s 0 v = {vcm_in} + v(diff)/2
Binn inn_s 0 v = {vcm_in} - v(diff)/2
Rinp inp_s inp {rsource}
Rinn inn_s inn {rsource}

* decision of the other phase held at 1
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0

* tap code 0 to 63 from one swept source: bits 0 to 4 magnitude, bit 5 sign
Vcode code 0 0
Btap0 tap0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Btap1 tap1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Btap2 tap2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Btap3 tap3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Btap4 tap4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Btap5 tap5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))

Xsum inp inn outp outn fbp fbn tap0 tap1 tap2 tap3 tap4 tap5 vbn vdd_sum 0 dfe_summer

* load: two slicers held in reset, and the output wire
Xslicer1 outp outn 0 q1 qb1 xp1 xn1 vdd 0 sa_slicer
Xslicer2 outp outn 0 q2 qb2 xp2 xn2 vdd 0 sa_slicer
Cwirep outp 0 {0.3f*wire_scale*cap_scale}
Cwiren outn 0 {0.3f*wire_scale*cap_scale}

.control

* linearity at code 0: 5 mV steps, index 30 is -150 mV, 60 is 0, 90 is +150 mV
dc vdiff -0.3 0.3 0.005
let vout = v(outp) - v(outn)
let slope = deriv(vout)
let gain_dc = slope[60]
let out_pos150_mv = 1000*vout[90]
let out_neg150_mv = 1000*vout[30]
let compression_pos150_pct = 100*(1 - vout[90]/(gain_dc*0.15))
let compression_neg150_pct = 100*(1 + vout[30]/(gain_dc*0.15))
let compression_150_pct = max(compression_pos150_pct, compression_neg150_pct)
let compression_75_pct = 100*(1 - (vout[75] - vout[45])/(gain_dc*0.15))
let out_max_mv = 1000*vout[120]
print gain_dc out_pos150_mv out_neg150_mv compression_150_pct compression_75_pct out_max_mv

* tap transfer with the input balanced and the other phase's decision at 1
dc vcode 0 63 1
let vtap = v(outp) - v(outn)
let offset = vtap - vtap[0]
let range_neg_mv = 1000*offset[31]
let range_pos_mv = 1000*offset[63]
let lsb_mv = (range_pos_mv - range_neg_mv)/62
let zero_code_mismatch_mv = 1000*abs(offset[32])

* walk the signed codes -31 to +31 through the two zero codes
let step_error_max_lsb = 0
let step_min_mv = 1000
let step_max_mv = 0
let k = -31
while k < 31
  if k < 0
    let from = -k
  else
    let from = 32 + k
  end
  if k < -1
    let to = -k - 1
  else
    let to = 33 + k
  end
  if k = -1
    let to = 32
  end
  let step = 1000*(offset[to] - offset[from])
  let err = abs(step - lsb_mv)/lsb_mv
  if err > step_error_max_lsb
    let step_error_max_lsb = err
  end
  if step < step_min_mv
    let step_min_mv = step
  end
  if step > step_max_mv
    let step_max_mv = step
  end
  let k = k + 1
end
let step_error_max_mv = step_error_max_lsb*lsb_mv
print range_neg_mv range_pos_mv lsb_mv step_min_mv step_max_mv step_error_max_mv step_error_max_lsb zero_code_mismatch_mv
.endc
.end
