clk_buf duty cycle, I/IB skew, deserialiser clock placement and power

.include @ROOT@/netlist/deser.sp

* clocks through 50 ohm, 15 ps edges, I rising at 100 ps
vclk vdd_clk 0 {vdd}
vdes vdd_des 0 {vdd}
vckp sckp 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
vckn sckn 0 pulse({vdd} 0 92.5p 15p 15p 65p 160p)
rckp sckp ckp 50
rckn sckn ckn 50
xbuf ckp ckn ck_i ck_ib dck_i dck_ib vdd_clk 0 clk_buf

* two slicer clock pins on each phase
cck_i ck_i 0 3f
cck_ib ck_ib 0 3f

* slicer outputs held, so only the clocks move
xdes dck_i dck_ib 0 0 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 word_clk vdd_des 0 deser

.control
* ss_cold can defeat gmin and source stepping; the transient fallback then needs ps steps, not its default 100 ns
optran 1 1 1 5p 1n 0
let vh = 0
tran 1p 1600p
let vh = v(vdd_clk)[0]/2
let vlo = 0.2*v(vdd_clk)[0]
let vhi = 0.8*v(vdd_clk)[0]

* fourth I cycle: ck_i rises near 595 ps
meas tran delay_i trig v(sckp) val=$&vh rise=4 targ v(ck_i) val=$&vh rise=4
meas tran delay_ib trig v(sckn) val=$&vh fall=4 targ v(ck_ib) val=$&vh fall=4
meas tran high_i trig v(ck_i) val=$&vh rise=4 targ v(ck_i) val=$&vh fall=4
meas tran high_ib trig v(ck_ib) val=$&vh rise=4 targ v(ck_ib) val=$&vh fall=5
meas tran skew_rise trig v(ck_i) val=$&vh rise=4 targ v(ck_ib) val=$&vh fall=4
meas tran skew_fall trig v(ck_i) val=$&vh fall=4 targ v(ck_ib) val=$&vh rise=4
meas tran edge_i trig v(ck_i) val=$&vlo rise=4 targ v(ck_i) val=$&vhi rise=4
meas tran lag_i trig v(ck_i) val=$&vh rise=4 targ v(dck_i) val=$&vh rise=4
meas tran lag_ib trig v(ck_ib) val=$&vh rise=4 targ v(dck_ib) val=$&vh rise=4
meas tran dhigh_i trig v(dck_i) val=$&vh rise=4 targ v(dck_i) val=$&vh fall=4
meas tran dhigh_ib trig v(dck_ib) val=$&vh rise=4 targ v(dck_ib) val=$&vh fall=5
meas tran dck_gap trig v(dck_i) val=$&vh rise=4 targ v(dck_ib) val=$&vh rise=4
meas tran edge_dck trig v(dck_ib) val=$&vlo rise=4 targ v(dck_ib) val=$&vhi rise=4
meas tran i_clk avg i(vclk) from=800p to=1440p

let ck_delay_i_ps = delay_i*1e12
let ck_delay_ib_ps = delay_ib*1e12
let duty_error_i_ps = (high_i - 80e-12)*1e12
let duty_error_ib_ps = (high_ib - 80e-12)*1e12
let skew_rise_ps = skew_rise*1e12
let skew_fall_ps = skew_fall*1e12
let ck_edge_ps = edge_i*1e12
let dck_lag_i_ps = lag_i*1e12
let dck_lag_ib_ps = lag_ib*1e12
let dck_duty_error_i_ps = (dhigh_i - 80e-12)*1e12
let dck_duty_error_ib_ps = (dhigh_ib - 80e-12)*1e12
let dck_skew_ps = (dck_gap - 80e-12)*1e12
let dck_edge_ps = edge_dck*1e12
let clk_power_uw = -i_clk*2*vh*1e6
echo "ck_delay_i_ps = $&ck_delay_i_ps"
echo "ck_delay_ib_ps = $&ck_delay_ib_ps"
echo "duty_error_i_ps = $&duty_error_i_ps"
echo "duty_error_ib_ps = $&duty_error_ib_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "ck_edge_ps = $&ck_edge_ps"
echo "dck_lag_i_ps = $&dck_lag_i_ps"
echo "dck_lag_ib_ps = $&dck_lag_ib_ps"
echo "dck_duty_error_i_ps = $&dck_duty_error_i_ps"
echo "dck_duty_error_ib_ps = $&dck_duty_error_ib_ps"
echo "dck_skew_ps = $&dck_skew_ps"
echo "dck_edge_ps = $&dck_edge_ps"
echo "clk_power_uw = $&clk_power_uw"
.endc
.end
