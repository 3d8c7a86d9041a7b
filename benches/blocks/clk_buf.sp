clk_buf edges at the slicer load, duty cycle, I/IB skew, deserialiser clock placement and power

.include @ROOT@/netlist/dfe.sp
.include @ROOT@/netlist/deser.sp
.include @ROOT@/benches/blocks/clk_buf_load.sp

* clocks through 50 ohm, 15 ps edges, I rising at 100 ps
vclk vdd_clk 0 {vdd}
vdes vdd_des 0 {vdd}
vckp sckp 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
vckn sckn 0 pulse({vdd} 0 92.5p 15p 15p 65p 160p)
rckp sckp ckp 50
rckn sckn ckn 50
xbuf ckp ckn ck_i ck_ib dck_i dck_ib vdd_clk 0 clk_buf

* slicer outputs held, so only the clocks move in the deserialiser
xdes dck_i dck_ib 0 0 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 word_clk vdd_des 0 deser

.control
* ss_cold can defeat gmin and source stepping; the transient fallback then needs ps steps, not its default 100 ns
optran 1 1 1 5p 1n 0
let vh = 0
tran 1p 1600p
let vh = v(vdd_clk)[0]/2
let v10 = 0.1*v(vdd_clk)[0]
let v90 = 0.9*v(vdd_clk)[0]

* fourth I cycle: ck_i rises near 600 ps
meas tran delay_i trig v(sckp) val=$&vh rise=4 targ v(ck_i) val=$&vh rise=4
meas tran delay_ib trig v(sckn) val=$&vh fall=4 targ v(ck_ib) val=$&vh fall=4
meas tran rise_i trig v(ck_i) val=$&v10 rise=4 targ v(ck_i) val=$&v90 rise=4
meas tran rise_ib trig v(ck_ib) val=$&v10 rise=4 targ v(ck_ib) val=$&v90 rise=4
meas tran fall_i trig v(ck_i) val=$&v90 fall=4 targ v(ck_i) val=$&v10 fall=4
meas tran fall_ib trig v(ck_ib) val=$&v90 fall=4 targ v(ck_ib) val=$&v10 fall=4
meas tran high_i trig v(ck_i) val=$&vh rise=4 targ v(ck_i) val=$&vh fall=4
meas tran high_ib trig v(ck_ib) val=$&vh rise=4 targ v(ck_ib) val=$&vh fall=5
meas tran skew_rise trig v(ck_i) val=$&vh rise=4 targ v(ck_ib) val=$&vh fall=4
meas tran skew_fall trig v(ck_i) val=$&vh fall=4 targ v(ck_ib) val=$&vh rise=4
meas tran lag_i trig v(ck_i) val=$&vh rise=4 targ v(dck_i) val=$&vh rise=4
meas tran lag_ib trig v(ck_ib) val=$&vh rise=4 targ v(dck_ib) val=$&vh rise=4
meas tran lag_ie trig v(ck_i) val=$&vh rise=4 targ v(dck_ib) val=$&vh rise=4
meas tran dhigh_i trig v(dck_i) val=$&vh rise=4 targ v(dck_i) val=$&vh fall=4
meas tran dhigh_ib trig v(dck_ib) val=$&vh rise=4 targ v(dck_ib) val=$&vh fall=5
meas tran dck_gap trig v(dck_i) val=$&vh rise=4 targ v(dck_ib) val=$&vh rise=4
meas tran drise_ib trig v(dck_ib) val=$&v10 rise=4 targ v(dck_ib) val=$&v90 rise=4
meas tran i_clk avg i(vclk) from=800p to=1440p

* worst of I and IB
let ck_rise_ps = max(rise_i, rise_ib)*1e12
let ck_fall_ps = max(fall_i, fall_ib)*1e12
let ck_rise_i_ps = rise_i*1e12
let ck_rise_ib_ps = rise_ib*1e12
let duty_error_i_ps = (high_i - 80e-12)*1e12
let duty_error_ib_ps = (high_ib - 80e-12)*1e12
let duty_error_ps = max(abs(duty_error_i_ps), abs(duty_error_ib_ps))
let skew_rise_ps = skew_rise*1e12
let skew_fall_ps = skew_fall*1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let ck_delay_i_ps = delay_i*1e12
let ck_delay_ib_ps = delay_ib*1e12
let dck_lag_i_ps = lag_i*1e12
let dck_lag_ib_ps = lag_ib*1e12
let dck_ib_after_ck_i_ps = lag_ie*1e12
let dck_duty_error_i_ps = (dhigh_i - 80e-12)*1e12
let dck_duty_error_ib_ps = (dhigh_ib - 80e-12)*1e12
let dck_skew_ps = (dck_gap - 80e-12)*1e12
let dck_rise_ps = drise_ib*1e12
let clk_power_uw = -i_clk*2*vh*1e6
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_rise_i_ps = $&ck_rise_i_ps"
echo "ck_rise_ib_ps = $&ck_rise_ib_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "duty_error_i_ps = $&duty_error_i_ps"
echo "duty_error_ib_ps = $&duty_error_ib_ps"
echo "skew_ps = $&skew_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "ck_delay_i_ps = $&ck_delay_i_ps"
echo "ck_delay_ib_ps = $&ck_delay_ib_ps"
echo "dck_lag_i_ps = $&dck_lag_i_ps"
echo "dck_lag_ib_ps = $&dck_lag_ib_ps"
echo "dck_ib_after_ck_i_ps = $&dck_ib_after_ck_i_ps"
echo "dck_duty_error_i_ps = $&dck_duty_error_i_ps"
echo "dck_duty_error_ib_ps = $&dck_duty_error_ib_ps"
echo "dck_skew_ps = $&dck_skew_ps"
echo "dck_rise_ps = $&dck_rise_ps"
echo "clk_power_uw = $&clk_power_uw"
echo clk_buf_done
.endc
.end
