clk_div8 start-up from all sixteen counter states

.param tck=160p
vdd vdd 0 {vdd}
vck sck 0 pulse(0 {vdd} {tck/2-7.5p} 15p 15p {tck/2-15p} {tck})
vckb sckb 0 pulse({vdd} 0 {tck/2-7.5p} 15p 15p {tck/2-15p} {tck})
rck sck ck 50
rckb sckb ckb 50

* loads: two ld pins on ld_i, one on ld_q, logic clock estimate on word_clk
x0 ck ckb li0 lq0 w0 vdd 0 clk_div8
x1 ck ckb li1 lq1 w1 vdd 0 clk_div8
x2 ck ckb li2 lq2 w2 vdd 0 clk_div8
x3 ck ckb li3 lq3 w3 vdd 0 clk_div8
x4 ck ckb li4 lq4 w4 vdd 0 clk_div8
x5 ck ckb li5 lq5 w5 vdd 0 clk_div8
x6 ck ckb li6 lq6 w6 vdd 0 clk_div8
x7 ck ckb li7 lq7 w7 vdd 0 clk_div8
x8 ck ckb li8 lq8 w8 vdd 0 clk_div8
x9 ck ckb li9 lq9 w9 vdd 0 clk_div8
x10 ck ckb li10 lq10 w10 vdd 0 clk_div8
x11 ck ckb li11 lq11 w11 vdd 0 clk_div8
x12 ck ckb li12 lq12 w12 vdd 0 clk_div8
x13 ck ckb li13 lq13 w13 vdd 0 clk_div8
x14 ck ckb li14 lq14 w14 vdd 0 clk_div8
x15 ck ckb li15 lq15 w15 vdd 0 clk_div8
cli0 li0 0 {2.6f*cap_scale}
cli1 li1 0 {2.6f*cap_scale}
cli2 li2 0 {2.6f*cap_scale}
cli3 li3 0 {2.6f*cap_scale}
cli4 li4 0 {2.6f*cap_scale}
cli5 li5 0 {2.6f*cap_scale}
cli6 li6 0 {2.6f*cap_scale}
cli7 li7 0 {2.6f*cap_scale}
cli8 li8 0 {2.6f*cap_scale}
cli9 li9 0 {2.6f*cap_scale}
cli10 li10 0 {2.6f*cap_scale}
cli11 li11 0 {2.6f*cap_scale}
cli12 li12 0 {2.6f*cap_scale}
cli13 li13 0 {2.6f*cap_scale}
cli14 li14 0 {2.6f*cap_scale}
cli15 li15 0 {2.6f*cap_scale}
clq0 lq0 0 {1.3f*cap_scale}
clq1 lq1 0 {1.3f*cap_scale}
clq2 lq2 0 {1.3f*cap_scale}
clq3 lq3 0 {1.3f*cap_scale}
clq4 lq4 0 {1.3f*cap_scale}
clq5 lq5 0 {1.3f*cap_scale}
clq6 lq6 0 {1.3f*cap_scale}
clq7 lq7 0 {1.3f*cap_scale}
clq8 lq8 0 {1.3f*cap_scale}
clq9 lq9 0 {1.3f*cap_scale}
clq10 lq10 0 {1.3f*cap_scale}
clq11 lq11 0 {1.3f*cap_scale}
clq12 lq12 0 {1.3f*cap_scale}
clq13 lq13 0 {1.3f*cap_scale}
clq14 lq14 0 {1.3f*cap_scale}
clq15 lq15 0 {1.3f*cap_scale}
cw0 w0 0 {5f*cap_scale}
cw1 w1 0 {5f*cap_scale}
cw2 w2 0 {5f*cap_scale}
cw3 w3 0 {5f*cap_scale}
cw4 w4 0 {5f*cap_scale}
cw5 w5 0 {5f*cap_scale}
cw6 w6 0 {5f*cap_scale}
cw7 w7 0 {5f*cap_scale}
cw8 w8 0 {5f*cap_scale}
cw9 w9 0 {5f*cap_scale}
cw10 w10 0 {5f*cap_scale}
cw11 w11 0 {5f*cap_scale}
cw12 w12 0 {5f*cap_scale}
cw13 w13 0 {5f*cap_scale}
cw14 w14 0 {5f*cap_scale}
cw15 w15 0 {5f*cap_scale}

* state (a b c e) of instance k is the binary value of k; the slave node holds the inverse
.ic v(x0.as)={vdd} v(x0.bs)={vdd} v(x0.cs)={vdd} v(x0.es)={vdd}
.ic v(x1.as)={vdd} v(x1.bs)={vdd} v(x1.cs)={vdd} v(x1.es)=0
.ic v(x2.as)={vdd} v(x2.bs)={vdd} v(x2.cs)=0 v(x2.es)={vdd}
.ic v(x3.as)={vdd} v(x3.bs)={vdd} v(x3.cs)=0 v(x3.es)=0
.ic v(x4.as)={vdd} v(x4.bs)=0 v(x4.cs)={vdd} v(x4.es)={vdd}
.ic v(x5.as)={vdd} v(x5.bs)=0 v(x5.cs)={vdd} v(x5.es)=0
.ic v(x6.as)={vdd} v(x6.bs)=0 v(x6.cs)=0 v(x6.es)={vdd}
.ic v(x7.as)={vdd} v(x7.bs)=0 v(x7.cs)=0 v(x7.es)=0
.ic v(x8.as)=0 v(x8.bs)={vdd} v(x8.cs)={vdd} v(x8.es)={vdd}
.ic v(x9.as)=0 v(x9.bs)={vdd} v(x9.cs)={vdd} v(x9.es)=0
.ic v(x10.as)=0 v(x10.bs)={vdd} v(x10.cs)=0 v(x10.es)={vdd}
.ic v(x11.as)=0 v(x11.bs)={vdd} v(x11.cs)=0 v(x11.es)=0
.ic v(x12.as)=0 v(x12.bs)=0 v(x12.cs)={vdd} v(x12.es)={vdd}
.ic v(x13.as)=0 v(x13.bs)=0 v(x13.cs)={vdd} v(x13.es)=0
.ic v(x14.as)=0 v(x14.bs)=0 v(x14.cs)=0 v(x14.es)={vdd}
.ic v(x15.as)=0 v(x15.bs)=0 v(x15.cs)=0 v(x15.es)=0

.control
* ss_cold can defeat gmin and source stepping; the transient fallback then needs ps steps, not its default 100 ns
optran 1 1 1 5p 1n 0
let vhalf = 0
let ok = 0
let settled = 0
let t1 = -1
let t2 = -1
let tf = -1
let tq = -1
let tw = -1
let period = 0
let high = 0
let dq = 0
let dw = 0
let dq_min = 1
let dq_max = -1
let dw_min = 1
let dw_max = -1
let high_min = 1
let high_max = -1
let per_err = 0
tran 1p 3800p
let vhalf = v(vdd)[0]/2

* Settled means one ld_i pulse of one I cycle every eight, checked after 1.1 ns (seven cycles).
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t1 = -1
  let t2 = -1
  let tf = -1
  let tq = -1
  let tw = -1
  meas tran t1 when v(li$k)=$&vhalf rise=1 td=1.1n
  meas tran t2 when v(li$k)=$&vhalf rise=2 td=1.1n
  meas tran tf when v(li$k)=$&vhalf fall=1 td=$&t1
  meas tran tq when v(lq$k)=$&vhalf rise=1 td=$&t1
  meas tran tw when v(w$k)=$&vhalf rise=1 td=$&t1
  let ok = (t1 gt 0) & (t2 gt 0) & (tf gt 0) & (tq gt 0) & (tw gt 0)
  if ok
    let period = t2 - t1
    let high = tf - t1
    let dq = tq - t1
    let dw = tw - t1
    let ok = (abs(period - 8*160e-12) lt 2e-12) & (abs(high - 160e-12) lt 20e-12)
    let per_err = max(per_err, abs(period - 8*160e-12))
    let dq_min = min(dq_min, dq)
    let dq_max = max(dq_max, dq)
    let dw_min = min(dw_min, dw)
    let dw_max = max(dw_max, dw)
    let high_min = min(high_min, high)
    let high_max = max(high_max, high)
  end
  if ok
    let settled = settled + 1
  else
    echo instance $k did not settle
  end
end

let per_err_ps = per_err*1e12
let dq_min_ps = dq_min*1e12
let dq_max_ps = dq_max*1e12
let dw_min_ps = dw_min*1e12
let dw_max_ps = dw_max*1e12
let high_min_ps = high_min*1e12
let high_max_ps = high_max*1e12
meas tran idd avg i(vdd) from=1280p to=2560p
let power_uw = -idd*v(vdd)[0]/16*1e6
echo "div_settled = $&settled"
echo "div_period_error_ps = $&per_err_ps"
echo "div_ld_high_min_ps = $&high_min_ps"
echo "div_ld_high_max_ps = $&high_max_ps"
echo "div_ld_q_after_ld_i_min_ps = $&dq_min_ps"
echo "div_ld_q_after_ld_i_max_ps = $&dq_max_ps"
echo "div_word_clk_after_ld_i_min_ps = $&dw_min_ps"
echo "div_word_clk_after_ld_i_max_ps = $&dw_max_ps"
echo "div_power_uw = $&power_uw"
.endc
.end
