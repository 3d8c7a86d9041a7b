dfe_summer operating point and small-signal gain

.param vcm_in={vdd-0.15}
.param rsource=100

* bias: 20 uA into a 4-fin diode, as bias_gen makes vbn
Iref vdd vbn 20u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}

Vdd vdd 0 {vdd}
Vsum vdd_sum 0 {vdd}

* inputs through a CTLE-like source resistance
Vinp inp_s 0 dc {vcm_in} ac 0.5
Vinn inn_s 0 dc {vcm_in} ac 0.5 180
Rinp inp_s inp {rsource}
Rinn inn_s inn {rsource}

* decision of the other phase held at 1, tap code from the control block
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vtap4 tap4 0 0
Vtap5 tap5 0 0

Xsum inp inn outp outn fbp fbn tap0 tap1 tap2 tap3 tap4 tap5 vbn vdd_sum 0 dfe_summer

* load: two slicers held in reset, and the output wire
Xslicer1 outp outn 0 q1 qb1 xp1 xn1 vdd 0 sa_slicer
Xslicer2 outp outn 0 q2 qb2 xp2 xn2 vdd 0 sa_slicer
Cwirep outp 0 {0.3f*wire_scale*cap_scale}
Cwiren outn 0 {0.3f*wire_scale*cap_scale}

.control
op
let supply_ma = -i(vsum)*1000
let vdd_v = v(vdd)
set vddval = "$&vdd_v"
let out_cm_drop_mv = 1000*($vddval - (v(outp)+v(outn))/2)
let out_offset_mv = 1000*(v(outp)-v(outn))
let tail_p_v = v(xsum.sp)
let tail_dac_v = v(xsum.tail)
print supply_ma out_cm_drop_mv out_offset_mv tail_p_v tail_dac_v

* largest tap code: sign 0, magnitude 31
alter vtap0 dc = $vddval
alter vtap1 dc = $vddval
alter vtap2 dc = $vddval
alter vtap3 dc = $vddval
alter vtap4 dc = $vddval
op
let supply_max_code_ma = -i(vsum)*1000
let out_cm_drop_max_code_mv = 1000*($vddval - (v(outp)+v(outn))/2)
let tap_node_v = v(xsum.ta)
let dac_node_v = v(xsum.tail)
let dac_msb_drain_v = v(xsum.d4)
print supply_max_code_ma out_cm_drop_max_code_mv tap_node_v dac_node_v dac_msb_drain_v

* gain at code 0
alter vtap0 dc = 0
alter vtap1 dc = 0
alter vtap2 dc = 0
alter vtap3 dc = 0
alter vtap4 dc = 0
ac dec 40 10meg 2t
let gain = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))
let gain_db = db(gain)
meas ac gain_100m find gain_db at=100meg
let gain_100mhz_db = gain_100m
let target = gain_100m - 3
meas ac bw when gain_db=target fall=1
let bandwidth_ghz = bw/1e9
print gain_100mhz_db bandwidth_ghz
.endc
.end
