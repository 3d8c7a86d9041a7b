deser word check with slicer-like inputs at 12.5 Gb/s
* Run by deser_word.py, which writes the slicer outputs (deser_stim.sp) and checks every word.

.param tdi=15p tdib=15p
.include deser_stim.sp
.include @ROOT@/netlist/deser.sp

* clocks through 50 ohm, 15 ps edges, I rising at 100 ps
vclk vdd_clk 0 {vdd}
vdes vdd_des 0 {vdd}
vckp sckp 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
vckn sckn 0 pulse({vdd} 0 92.5p 15p 15p 65p 160p)
rckp sckp ckp 50
rckn sckn ckn 50
xbuf ckp ckn ck_i ck_ib dck_i dck_ib vdd_clk 0 clk_buf

* 3 fF stands in for the two slicers of each phase to keep the run short. The slicer-like
* inputs follow ck_i, which the real load (clk_buf.sp) delays by under 2 ps more.
cck_i ck_i 0 3f
cck_ib ck_ib 0 3f

xdes dck_i dck_ib di de dq
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 word_clk vdd_des 0 deser

* logic inputs
cd0 d0 0 1f
cd1 d1 0 1f
cd2 d2 0 1f
cd3 d3 0 1f
cd4 d4 0 1f
cd5 d5 0 1f
cd6 d6 0 1f
cd7 d7 0 1f
cd8 d8 0 1f
cd9 d9 0 1f
cd10 d10 0 1f
cd11 d11 0 1f
cd12 d12 0 1f
cd13 d13 0 1f
cd14 d14 0 1f
cd15 d15 0 1f
ce0 e0 0 1f
ce1 e1 0 1f
ce2 e2 0 1f
ce3 e3 0 1f
ce4 e4 0 1f
ce5 e5 0 1f
ce6 e6 0 1f
ce7 e7 0 1f
cword word_clk 0 5f

.control
* ss_cold can defeat gmin and source stepping; the transient fallback then needs ps steps, not its default 100 ns
optran 1 1 1 5p 1n 0
set wr_singlescale
set wr_vecnames
let vhalf = 0
let tdi_m = -1
let tdib_m = -1

* slicer clock delays at this corner, then place the slicer outputs on them
tran 1p 500p
let vhalf = v(vdd_clk)[0]/2
meas tran tdi_m trig v(sckp) val=$&vhalf rise=2 targ v(ck_i) val=$&vhalf rise=2
meas tran tdib_m trig v(sckn) val=$&vhalf rise=2 targ v(ck_ib) val=$&vhalf rise=2
alterparam tdi = $&tdi_m
alterparam tdib = $&tdib_m
reset

tran 1p 16.6n
let vdd_v = 2*vhalf
let tdi_ps = tdi_m*1e12
let tdib_ps = tdib_m*1e12
echo "vdd_v = $&vdd_v"
echo "tdi_ps = $&tdi_ps"
echo "tdib_ps = $&tdib_ps"

* power over eight whole words
meas tran i_clk avg i(vclk) from=4n to=14.24n
meas tran i_des avg i(vdes) from=4n to=14.24n
let clk_power_uw = -i_clk*vdd_v*1e6
let des_power_uw = -i_des*vdd_v*1e6
echo "clk_power_uw = $&clk_power_uw"
echo "des_power_uw = $&des_power_uw"

let ld_i = v(xdes.ld_i)
let ld_q = v(xdes.ld_q)
wrdata deser_word.dat v(word_clk) v(dck_i) v(dck_ib) ld_i ld_q v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
echo deser_word_done
.endc
.end
