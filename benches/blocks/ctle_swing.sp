ctle pair inputs with PRBS7 at the pads, no channel

.include @ROOT@/netlist/ctle.sp

Vdd vdd 0 {vdd}

* bias from bias_gen on a 20 uA reference
Iref vdd iref 20u
Xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen
.nodeset v(iref)=0.33 v(vbn)=0.33

* transmitter: 800 mVppd into 100 ohm, 50 ohm a side, common mode 0.35 V
* PRBS7 (x^7 + x^6 + 1, seed 1111111), 80 ps a bit, 20 ps 20-80 % edges,
* zero differential for 8 UI, then two periods
Vdata data 0 pwl(
+ 0p 0  623.5p 0  656.5p 1  1183.5p 1  1216.5p -1  1663.5p -1  1696.5p 1  1743.5p 1
+ 1776.5p -1  2143.5p -1  2176.5p 1  2303.5p 1  2336.5p -1  2623.5p -1  2656.5p 1  2703.5p 1
+ 2736.5p -1  2783.5p -1  2816.5p 1  2863.5p 1  2896.5p -1  3103.5p -1  3136.5p 1  3423.5p 1
+ 3456.5p -1  3583.5p -1  3616.5p 1  3663.5p 1  3696.5p -1  3903.5p -1  3936.5p 1  3983.5p 1
+ 4016.5p -1  4063.5p -1  4096.5p 1  4223.5p 1  4256.5p -1  4383.5p -1  4416.5p 1  4623.5p 1
+ 4656.5p -1  4703.5p -1  4736.5p 1  4783.5p 1  4816.5p -1  4863.5p -1  4896.5p 1  4943.5p 1
+ 4976.5p -1  5103.5p -1  5136.5p 1  5503.5p 1  5536.5p -1  5583.5p -1  5616.5p 1  5663.5p 1
+ 5696.5p -1  5983.5p -1  6016.5p 1  6223.5p 1  6256.5p -1  6463.5p -1  6496.5p 1  6543.5p 1
+ 6576.5p -1  6703.5p -1  6736.5p 1  6783.5p 1  6816.5p -1  6943.5p -1  6976.5p 1  7103.5p 1
+ 7136.5p -1  7183.5p -1  7216.5p 1  7343.5p 1  7376.5p -1  7423.5p -1  7456.5p 1  7503.5p 1
+ 7536.5p -1  7583.5p -1  7616.5p 1  7743.5p 1  7776.5p -1  7823.5p -1  7856.5p 1  8143.5p 1
+ 8176.5p -1  8223.5p -1  8256.5p 1  8383.5p 1  8416.5p -1  8623.5p -1  8656.5p 1  8783.5p 1
+ 8816.5p -1  8863.5p -1  8896.5p 1  8943.5p 1  8976.5p -1  9103.5p -1  9136.5p 1  9183.5p 1
+ 9216.5p -1  9263.5p -1  9296.5p 1  9503.5p 1  9536.5p -1  9583.5p -1  9616.5p 1  9823.5p 1
+ 9856.5p -1  9983.5p -1  10016.5p 1  10143.5p 1  10176.5p -1  10303.5p -1  10336.5p 1  10383.5p 1
+ 10416.5p -1  10463.5p -1  10496.5p 1  10543.5p 1  10576.5p -1  10623.5p -1  10656.5p 1  10703.5p 1
+ 10736.5p -1  10783.5p -1  10816.5p 1  11343.5p 1  11376.5p -1  11823.5p -1  11856.5p 1  11903.5p 1
+ 11936.5p -1  12303.5p -1  12336.5p 1  12463.5p 1  12496.5p -1  12783.5p -1  12816.5p 1  12863.5p 1
+ 12896.5p -1  12943.5p -1  12976.5p 1  13023.5p 1  13056.5p -1  13263.5p -1  13296.5p 1  13583.5p 1
+ 13616.5p -1  13743.5p -1  13776.5p 1  13823.5p 1  13856.5p -1  14063.5p -1  14096.5p 1  14143.5p 1
+ 14176.5p -1  14223.5p -1  14256.5p 1  14383.5p 1  14416.5p -1  14543.5p -1  14576.5p 1  14783.5p 1
+ 14816.5p -1  14863.5p -1  14896.5p 1  14943.5p 1  14976.5p -1  15023.5p -1  15056.5p 1  15103.5p 1
+ 15136.5p -1  15263.5p -1  15296.5p 1  15663.5p 1  15696.5p -1  15743.5p -1  15776.5p 1  15823.5p 1
+ 15856.5p -1  16143.5p -1  16176.5p 1  16383.5p 1  16416.5p -1  16623.5p -1  16656.5p 1  16703.5p 1
+ 16736.5p -1  16863.5p -1  16896.5p 1  16943.5p 1  16976.5p -1  17103.5p -1  17136.5p 1  17263.5p 1
+ 17296.5p -1  17343.5p -1  17376.5p 1  17503.5p 1  17536.5p -1  17583.5p -1  17616.5p 1  17663.5p 1
+ 17696.5p -1  17743.5p -1  17776.5p 1  17903.5p 1  17936.5p -1  17983.5p -1  18016.5p 1  18303.5p 1
+ 18336.5p -1  18383.5p -1  18416.5p 1  18543.5p 1  18576.5p -1  18783.5p -1  18816.5p 1  18943.5p 1
+ 18976.5p -1  19023.5p -1  19056.5p 1  19103.5p 1  19136.5p -1  19263.5p -1  19296.5p 1  19343.5p 1
+ 19376.5p -1  19423.5p -1  19456.5p 1  19663.5p 1  19696.5p -1  19743.5p -1  19776.5p 1  19983.5p 1
+ 20016.5p -1  20143.5p -1  20176.5p 1  20303.5p 1  20336.5p -1  20463.5p -1  20496.5p 1  20543.5p 1
+ 20576.5p -1  20623.5p -1  20656.5p 1  20703.5p 1  20736.5p -1  20783.5p -1  20816.5p 1  20863.5p 1
+ 20896.5p -1  20960p -1
+ )
Etxp txp cm data 0 0.4
Etxn txn cm data 0 -0.4
Vcm cm 0 0.35
Rtxp txp padp 50
Rtxn txn padn 50
Xterm padp padn 0 rx_term

* a code of the kind the scan picks: pole 0, mix 4
Vcal cal_en 0 0
Vpole0 pole0 0 0
Vpole1 pole1 0 0
Vmix0 mix0 0 0
Vmix1 mix1 0 0
Vmix2 mix2 0 {vdd}

Xctle padp padn ctlep ctlen vcm_in vcm_sum vbn cal_en pole0 pole1 mix0 mix1 mix2 vdd 0 ctle

* load: main pairs of the I and Q DFE summers, tap off
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0
Xsumi ctlep ctlen sumip sumin fbp fbn 0 0 0 0 0 0 vbn vdd 0 dfe_summer
Xsumq ctlep ctlen sumqp sumqn fbp fbn 0 0 0 0 0 0 vbn vdd 0 dfe_summer
Cwirep ctlep 0 {0.15f*wire_scale*cap_scale}
Cwiren ctlen 0 {0.15f*wire_scale*cap_scale}

.control
* full swing, then half swing for the scaling of the output
foreach gain 0.4 0.2
  alter etxp gain = $gain
  alter etxn gain = -$gain
  tran 1p 20.96n 0 1p
  let cin = abs(v(xctle.cinp) - v(xctle.cinn))
  let buffer = abs(v(xctle.bfp) - v(xctle.bfn))
  let highpass = abs(v(xctle.hpp) - v(xctle.hpn))
  let out = abs(v(ctlep) - v(ctlen))
  meas tran cin_peak max cin from=3n to=20.96n
  meas tran buffer_peak max buffer from=3n to=20.96n
  meas tran highpass_peak max highpass from=3n to=20.96n
  meas tran out_peak max out from=3n to=20.96n
  if $gain = 0.4
    let pair_in_buffer_mv = 1000 * cin_peak
    let pair_in_summer_bf_mv = 1000 * buffer_peak
    let pair_in_summer_hp_mv = 1000 * highpass_peak
    let pair_in_dfe_mv = 1000 * out_peak
    echo "pair_in_buffer_mv = $&pair_in_buffer_mv"
    echo "pair_in_summer_bf_mv = $&pair_in_summer_bf_mv"
    echo "pair_in_summer_hp_mv = $&pair_in_summer_hp_mv"
    echo "pair_in_dfe_mv = $&pair_in_dfe_mv"
    set full_peak = $&out_peak
  else
    let scaling_error_pct = 100 * (1 - $full_peak / (2 * out_peak))
    echo "scaling_error_pct = $&scaling_error_pct"
  end
  destroy all
end
.endc
.end
