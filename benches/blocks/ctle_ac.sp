ctle small-signal response over the 32 pole and mix codes

.include $ROOT/netlist/ctle.sp

Vdd vdd 0 {vdd}

* bias from bias_gen on a 20 uA reference
Iref vdd iref 20u
Xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen
.nodeset v(iref)=0.33 v(vbn)=0.33

* transmitter: 50 ohm a side, common mode 0.35 V, 1 V differential open circuit
Vtxp txp 0 dc 0.35 ac 0.5
Vtxn txn 0 dc 0.35 ac 0.5 180
Rtxp txp padp 50
Rtxn txn padn 50
Xterm padp padn 0 rx_term

* codes
Vcal cal_en 0 0
Vpole0 pole0 0 0
Vpole1 pole1 0 0
Vmix0 mix0 0 0
Vmix1 mix1 0 0
Vmix2 mix2 0 0

Xctle padp padn ctlep ctlen vcm_in vcm_sum vbn cal_en pole0 pole1 mix0 mix1 mix2 vdd 0 ctle

* load: main pairs of the I and Q DFE summers, tap off
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0
Xsumi ctlep ctlen sumip sumin fbp fbn 0 0 0 0 0 0 vbn vdd 0 dfe_summer
Xsumq ctlep ctlen sumqp sumqn fbp fbn 0 0 0 0 0 0 vbn vdd 0 dfe_summer
Cwirep ctlep 0 {0.15f*wire_scale*cap_scale}
Cwiren ctlen 0 {0.15f*wire_scale*cap_scale}

.control
op
let vsupply = v(vdd)
set vsupply = $&vsupply
set best = -100
set best_pole = 0
set best_mix = 0
set best_dc = 0
set best_nyquist = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let index = floor($code / 8)
  set pole = $&index
  let index = $code % 8
  set mix = $&index
  let level = ($pole % 2) * $vsupply
  alter vpole0 dc = $&level
  let level = floor($pole / 2) * $vsupply
  alter vpole1 dc = $&level
  let level = ($mix % 2) * $vsupply
  alter vmix0 dc = $&level
  let level = (floor($mix / 2) % 2) * $vsupply
  alter vmix1 dc = $&level
  let level = floor($mix / 4) * $vsupply
  alter vmix2 dc = $&level
  set tag = p{$pole}_m{$mix}

  * gain from the pads' differential voltage to the CTLE output
  ac dec 50 1e5 4e10
  let vpad = v(padp) - v(padn)
  let gain = db((v(ctlep) - v(ctlen)) / vpad)
  meas ac gain_low find gain at=1e8
  meas ac gain_nyq find gain at=6.25e9
  meas ac peak_hz max_at gain
  let boost = gain_nyq - gain_low
  let peak_ghz = peak_hz / 1e9
  echo "dc_gain_db_$tag = $&gain_low"
  echo "nyquist_gain_db_$tag = $&gain_nyq"
  echo "boost_db_$tag = $&boost"
  echo "peak_ghz_$tag = $&peak_ghz"
  if boost > $best
    set best = $&boost
    set best_pole = $pole
    set best_mix = $mix
    set best_dc = $&gain_low
    set best_nyquist = $&gain_nyq
  end

  * path figures, once a pole code
  if $mix = 7
    let vcin = v(xctle.cinp) - v(xctle.cinn)
    let highpass = (v(xctle.hpp) - v(xctle.hpn)) / vcin
    let buffer = (v(xctle.bfp) - v(xctle.bfn)) / vcin
    let phase_hp = 180 / pi * cph(highpass)
    let delay_hp = -deriv(cph(highpass)) / (2 * pi)
    let delay_bf = -deriv(cph(buffer)) / (2 * pi)
    meas ac pole_hz when phase_hp=45
    meas ac hp_delay find delay_hp at=6.25e9
    meas ac bf_delay find delay_bf at=6.25e9
    let pole_ghz = pole_hz / 1e9
    let delay_mismatch_ps = (bf_delay - hp_delay) * 1e12
    echo "hp_pole_ghz_p$pole = $&pole_ghz"
    echo "delay_mismatch_ps_p$pole = $&delay_mismatch_ps"
  end

  * input network and buffer, once
  if $code = 0
    let divider = db((v(xctle.cinp) - v(xctle.cinn)) / vpad)
    let buffer_db = db((v(xctle.bfp) - v(xctle.bfn)) / (v(xctle.cinp) - v(xctle.cinn)))
    meas ac divider_db find divider at=1e8
    meas ac buffer_gain_db find buffer_db at=1e8
    let corner_level = divider_db - 3
    meas ac coupling_corner_hz when divider=corner_level rise=1
    let buffer_level = buffer_gain_db - 3
    meas ac buffer_bw_hz when buffer_db=buffer_level fall=1
    let coupling_corner_mhz = coupling_corner_hz / 1e6
    let buffer_bw_ghz = buffer_bw_hz / 1e9
    echo "divider_db = $&divider_db"
    echo "coupling_corner_mhz = $&coupling_corner_mhz"
    echo "buffer_gain_db = $&buffer_gain_db"
    echo "buffer_bw_ghz = $&buffer_bw_ghz"
    let dc_in_buffer_mv = 400 * 10^(divider_db / 20)
    let dc_in_summer_bf_mv = dc_in_buffer_mv * 10^(buffer_gain_db / 20)
    echo "dc_in_buffer_mv = $&dc_in_buffer_mv"
    echo "dc_in_summer_bf_mv = $&dc_in_summer_bf_mv"
  end
  destroy all
end

* the row: largest boost over the codes, with its code and both gains beside it
echo "boost_db = $best"
echo "best_pole = $best_pole"
echo "best_mix = $best_mix"
echo "best_dc_gain_db = $best_dc"
echo "best_nyquist_gain_db = $best_nyquist"
.endc
.end
