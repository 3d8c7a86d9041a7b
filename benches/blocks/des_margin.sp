des_1to8 setup and hold margins against the slicer output timing, flop clock-to-q

.include @ROOT@/netlist/deser.sp
.param tdi=15p tdib=15p xi=32.5p xq=32.5p

* clocks through 50 ohm, 15 ps edges, I rising at 100 ps
vclk vdd_clk 0 {vdd}
vdes vdd_des 0 {vdd}
vckp sckp 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)
vckn sckn 0 pulse({vdd} 0 92.5p 15p 15p 65p 160p)
rckp sckp ckp 50
rckn sckn ckn 50
xbuf ckp ckn ck_i ck_ib dck_i dck_ib vdd_clk 0 clk_buf
cck_i ck_i 0 3f
cck_ib ck_ib 0 3f

* Two-bit pulses launched X after the third slicer edge (de inverted). X is bisected up to
* the setup limit and down to the hold limit, and the margins are taken against 20 to 45 ps.
vdi di 0 pwl(0 0 {580p+tdi+xi-5p} 0 {580p+tdi+xi+5p} {vdd} {900p+tdi+xi-5p} {vdd} {900p+tdi+xi+5p} 0)
vde de 0 pwl(0 {vdd} {580p+tdi+xi-5p} {vdd} {580p+tdi+xi+5p} 0 {900p+tdi+xi-5p} 0 {900p+tdi+xi+5p} {vdd})
vdq dq 0 pwl(0 0 {660p+tdib+xq-5p} 0 {660p+tdib+xq+5p} {vdd} {980p+tdib+xq-5p} {vdd} {980p+tdib+xq+5p} 0)

xdes dck_i dck_ib di de dq
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 word_clk vdd_des 0 deser

.control
* ss_cold can defeat gmin and source stepping; the transient fallback then needs ps steps, not its default 100 ns
optran 1 1 1 5p 1n 0
* every vector is made here first so it lives in the const plot across the runs
let vh = 0
let tdi_m = -1
let tdib_m = -1
let t_i0 = 0
let t_q0 = 0
let si_lo = 25e-12
let si_hi = 185e-12
let sq_lo = 25e-12
let sq_hi = 185e-12
let hi_lo = -135e-12
let hi_hi = 25e-12
let hq_lo = -135e-12
let hq_hi = 25e-12
let side = 0
let k = 0
let xi_try = 0
let xq_try = 0
let pass_i = 0
let pass_q = 0
let want = 0
let t_i = 0
let t_q = 0
let v_i = -1
let v_e = -1
let v_q = -1
let lag_ie_keep = 0

* slicer clock delays at this corner
tran 1p 500p
let vh = v(vdd_clk)[0]/2
meas tran tdi_m trig v(sckp) val=$&vh rise=2 targ v(ck_i) val=$&vh rise=2
meas tran tdib_m trig v(sckn) val=$&vh rise=2 targ v(ck_ib) val=$&vh rise=2
alterparam tdi = $&tdi_m
alterparam tdib = $&tdib_m
let t_i0 = 100e-12 + tdi_m + 220e-12
let t_q0 = 180e-12 + tdib_m + 220e-12

* nominal X: clock-to-q of the first shift flops and the sampling instants
reset
tran 1p 1250p
meas tran lag_ie trig v(ck_i) val=$&vh rise=4 targ v(dck_ib) val=$&vh rise=4
meas tran lag_q trig v(ck_ib) val=$&vh rise=4 targ v(dck_i) val=$&vh rise=5
meas tran tcq_rise trig v(dck_ib) val=$&vh rise=4 targ v(xdes.xi.r1) val=$&vh rise=1 td=650p
meas tran tcq_fall trig v(dck_ib) val=$&vh rise=6 targ v(xdes.xi.r1) val=$&vh fall=1 td=950p
meas tran tcq_q_rise trig v(dck_i) val=$&vh rise=5 targ v(xdes.xq.r1) val=$&vh rise=1 td=730p
meas tran tcq_q_fall trig v(dck_i) val=$&vh rise=7 targ v(xdes.xq.r1) val=$&vh fall=1 td=1030p
let lag_ie_ps = lag_ie*1e12
let lag_q_ps = lag_q*1e12
let lag_ie_keep = lag_ie_ps
let tcq_shift_rise_ps = tcq_rise*1e12
let tcq_shift_fall_ps = tcq_fall*1e12
let tcq_shift_q_rise_ps = tcq_q_rise*1e12
let tcq_shift_q_fall_ps = tcq_q_fall*1e12
echo "sample_lag_ie_ps = $&lag_ie_ps"
echo "sample_lag_q_ps = $&lag_q_ps"
echo "tcq_shift_rise_ps = $&tcq_shift_rise_ps"
echo "tcq_shift_fall_ps = $&tcq_shift_fall_ps"
echo "tcq_shift_q_rise_ps = $&tcq_shift_q_rise_ps"
echo "tcq_shift_q_fall_ps = $&tcq_shift_q_fall_ps"

* bisection, seven steps a side (1.25 ps): side 0 from the setup end, side 1 from the hold end
repeat 2
  repeat 7
    if side = 0
      let xi_try = (si_lo + si_hi)/2
      let xq_try = (sq_lo + sq_hi)/2
    else
      let xi_try = (hi_lo + hi_hi)/2
      let xq_try = (hq_lo + hq_hi)/2
    end
    alterparam xi = $&xi_try
    alterparam xq = $&xq_try
    reset
    tran 1p 1250p

    * r1 of each register must read 0 1 1 0 one cycle apart (E inverted)
    let pass_i = 1
    let pass_q = 1
    let k = 2
    repeat 4
      let want = (k = 3) | (k = 4)
      let t_i = t_i0 + 160e-12*k
      let t_q = t_q0 + 160e-12*k
      let v_i = -1
      let v_e = -1
      let v_q = -1
      meas tran v_i find v(xdes.xi.r1) at=$&t_i
      meas tran v_e find v(xdes.xe.r1) at=$&t_i
      meas tran v_q find v(xdes.xq.r1) at=$&t_q
      if ((v_i gt vh) ne want) | ((v_e lt vh) ne want) | (v_i lt -0.5) | (v_e lt -0.5)
        let pass_i = 0
      end
      if ((v_q gt vh) ne want) | (v_q lt -0.5)
        let pass_q = 0
      end
      let k = k + 1
    end
    echo bisection side $&side xi $&xi_try pass $&pass_i xq $&xq_try pass $&pass_q

    if side = 0
      if pass_i
        let si_lo = xi_try
      else
        let si_hi = xi_try
      end
      if pass_q
        let sq_lo = xq_try
      else
        let sq_hi = xq_try
      end
    else
      if pass_i
        let hi_hi = xi_try
      else
        let hi_lo = xi_try
      end
      if pass_q
        let hq_hi = xq_try
      else
        let hq_lo = xq_try
      end
    end
  end
  let side = 1
end

* margins against the slicer window, and the flop's own setup and hold
let setup_margin_ie_ps = (si_lo - 45e-12)*1e12
let hold_margin_ie_ps = (20e-12 - hi_hi)*1e12
let setup_margin_q_ps = (sq_lo - 45e-12)*1e12
let hold_margin_q_ps = (20e-12 - hq_hi)*1e12
let flop_setup_ps = lag_ie_keep - si_lo*1e12
let flop_hold_ps = 160 + hi_hi*1e12 - lag_ie_keep
let latest_change_ie_ps = si_lo*1e12
let earliest_change_ie_ps = hi_hi*1e12
echo "latest_change_ie_ps = $&latest_change_ie_ps"
echo "earliest_change_ie_ps = $&earliest_change_ie_ps"
echo "setup_margin_ie_ps = $&setup_margin_ie_ps"
echo "hold_margin_ie_ps = $&hold_margin_ie_ps"
echo "setup_margin_q_ps = $&setup_margin_q_ps"
echo "hold_margin_q_ps = $&hold_margin_q_ps"
echo "flop_setup_ps = $&flop_setup_ps"
echo "flop_hold_ps = $&flop_hold_ps"
echo des_margin_done
.endc
.end
