ctle and bias_gen operating point

Vdd vdd 0 {vdd}

* each leaf on its own supply branch, for its current
Vdd_bias vdd vdd_bias 0
Vdd_input vdd vdd_input 0
Vdd_hpf vdd vdd_hpf 0
Vdd_buffer vdd vdd_buffer 0
Vdd_summer vdd vdd_summer 0

Iref vdd iref 20u
Xbias iref vbn vcm_in vcm_sum vdd_bias 0 bias_gen
.nodeset v(iref)=0.33 v(vbn)=0.33

* pads at the transmitter's common mode, through 50 ohm
Vtx tx 0 0.35
Rtxp tx padp 50
Rtxn tx padn 50
Xterm padp padn 0 rx_term

* a code of the kind the scan picks: pole 0, mix 4
Vcal cal_en 0 0
Vpole0 pole0 0 0
Vpole1 pole1 0 0
Vmix0 mix0 0 0
Vmix1 mix1 0 0
Vmix2 mix2 0 {vdd}

Xinput padp padn cinp cinn vcm_in cal_en vdd_input 0 ctle_input
Xhpf cinp cinn hpp hpn vcm_sum pole0 pole1 vdd_hpf 0 ctle_hpf
Xbuffer cinp cinn bfp bfn vbn vdd_buffer 0 ctle_buffer
Xsummer hpp hpn bfp bfn ctlep ctlen mix0 mix1 mix2 vbn vdd_summer 0 ctle_summer

* load: main pairs of the I and Q DFE summers, tap off
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0
Xsumi ctlep ctlen sumip sumin fbp fbn 0 0 0 0 0 0 vbn vdd 0 dfe_summer
Xsumq ctlep ctlen sumqp sumqn fbp fbn 0 0 0 0 0 0 vbn vdd 0 dfe_summer

.control
op
let supply = v(vdd)
let vbn_v = v(vbn)
let vcm_in_v = v(vcm_in)
let vcm_sum_v = v(vcm_sum)
let cin_cm_v = (v(cinp) + v(cinn)) / 2
let buffer_cm_v = (v(bfp) + v(bfn)) / 2
let buffer_cm_error_mv = 1000 * (buffer_cm_v - vcm_sum_v)
let buffer_cm_drop_mv = 1000 * (supply - buffer_cm_v)
let summer_cm_v = (v(ctlep) + v(ctlen)) / 2
let summer_cm_drop_mv = 1000 * (supply - summer_cm_v)
let buffer_tail_v = v(xbuffer.sourcep)
let summer_tail_v = v(xsummer.tail_bf0)
let bias_ua = 1e6 * i(vdd_bias)
let input_ua = 1e6 * i(vdd_input)
let hpf_ua = 1e6 * i(vdd_hpf)
let buffer_ua = 1e6 * i(vdd_buffer)
let summer_ua = 1e6 * i(vdd_summer)
let ctle_power_mw = supply * (input_ua + hpf_ua + buffer_ua + summer_ua) / 1000
let bias_power_mw = supply * (bias_ua + 20) / 1000
echo "vbn_v = $&vbn_v"
echo "vcm_in_v = $&vcm_in_v"
echo "vcm_sum_v = $&vcm_sum_v"
echo "cin_cm_v = $&cin_cm_v"
echo "buffer_cm_v = $&buffer_cm_v"
echo "buffer_cm_error_mv = $&buffer_cm_error_mv"
echo "buffer_cm_drop_mv = $&buffer_cm_drop_mv"
echo "summer_cm_v = $&summer_cm_v"
echo "summer_cm_drop_mv = $&summer_cm_drop_mv"
echo "buffer_tail_v = $&buffer_tail_v"
echo "summer_tail_v = $&summer_tail_v"
echo "bias_ua = $&bias_ua"
echo "input_ua = $&input_ua"
echo "hpf_ua = $&hpf_ua"
echo "buffer_ua = $&buffer_ua"
echo "summer_ua = $&summer_ua"
echo "ctle_power_mw = $&ctle_power_mw"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
