dfe_summer tap settling at the largest code

.param vcm_in={vdd-0.15}
.param rsource=100

* bias: 20 uA into a 4-fin diode, as bias_gen makes vbn
Iref vdd vbn 20u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}

Vdd vdd 0 {vdd}
Vsum vdd_sum 0 {vdd}

* main input: a large level, then 10 mV of the other sign one UI before the decision arrives
Vdiff diff 0 pwl(0 -0.15 400p -0.15 420p 0.01 700p 0.01 720p 0.15 1040p 0.15 1060p -0.01 1400p -0.01)
Binp inp_s 0 v = {vcm_in} + v(diff)/2
Binn inn_s 0 v = {vcm_in} - v(diff)/2
Rinp inp_s inp {rsource}
Rinn inn_s inn {rsource}

* decision of the other phase: rises at 480 ps, falls at 1120 ps (50 % points), 10 ps edges
Vfbp fbp_s 0 pwl(0 0 475p 0 485p {vdd} 1115p {vdd} 1125p 0)
Vfbn fbn_s 0 pwl(0 {vdd} 475p {vdd} 485p 0 1115p 0 1125p {vdd})
Rfbp fbp_s fbp 100
Rfbn fbn_s fbn 100

* largest code: sign 0, magnitude 31
Vtap0 tap0 0 {vdd}
Vtap1 tap1 0 {vdd}
Vtap2 tap2 0 {vdd}
Vtap3 tap3 0 {vdd}
Vtap4 tap4 0 {vdd}
Vtap5 tap5 0 0

Xsum inp inn outp outn fbp fbn tap0 tap1 tap2 tap3 tap4 tap5 vbn vdd_sum 0 dfe_summer

* this phase's slicers sample 40 ps after the decision arrives (one UI after the other phase's clock)
Vclk clk_s 0 pulse(0 {vdd} 32.5p 15p 15p 65p 160p)
Rclk clk_s clk 50
Xslicer1 outp outn clk q1 qb1 xp1 xn1 vdd 0 sa_slicer
Xslicer2 outp outn clk q2 qb2 xp2 xn2 vdd 0 sa_slicer
Cwirep outp 0 {0.3f*wire_scale*cap_scale}
Cwiren outn 0 {0.3f*wire_scale*cap_scale}

.control
tran 0.25p 1300p 0 0.25p
let vout = v(outp) - v(outn)
let vdd_v = v(vdd)
let half = vdd_v[0]/2

* falling output: decision 1 pulls the output down by the full tap
let v_start_fall = -1
let v_end_fall = -1
meas tran v_start_fall find vout at=475p
meas tran v_end_fall find vout at=590p
let t_fb_rise = -1
meas tran t_fb_rise when v(fbp)=half rise=1
let level_fall = v_start_fall + 0.9*(v_end_fall - v_start_fall)
let t_out_fall = -1
meas tran t_out_fall when vout=level_fall fall=1 td=470p
let settle_fall_ps = (t_out_fall - t_fb_rise)*1e12

* rising output: decision 0
let v_start_rise = -1
let v_end_rise = -1
meas tran v_start_rise find vout at=1115p
meas tran v_end_rise find vout at=1230p
let t_fb_fall = -1
meas tran t_fb_fall when v(fbp)=half fall=1
let level_rise = v_start_rise + 0.9*(v_end_rise - v_start_rise)
let t_out_rise = -1
meas tran t_out_rise when vout=level_rise rise=1 td=1110p
let settle_rise_ps = (t_out_rise - t_fb_fall)*1e12

* residual just before this phase's clock edge, 35 ps after the decision
let v_late_fall = -1
let v_late_rise = -1
meas tran v_late_fall find vout at=515p
meas tran v_late_rise find vout at=1155p
let residual_35ps_mv = 1000*max(abs(v_late_fall - v_end_fall), abs(v_late_rise - v_end_rise))
print residual_35ps_mv

let tap_step_fall_mv = 1000*(v_end_fall - v_start_fall)
let tap_step_rise_mv = 1000*(v_end_rise - v_start_rise)
print tap_step_fall_mv tap_step_rise_mv settle_fall_ps settle_rise_ps
let settle_ps = max(settle_fall_ps, settle_rise_ps)
print settle_ps
wrdata settle_wave.txt vout v(fbp) v(clk) v(inp,inn)
.endc
.end
