* Behavioural stand-ins for the lane's leaves, same ports as the schematics.
* The lane was first closed on these; the netlist check must reject a lane built from them.

.subckt bias_gen iref vbn vcm_in vcm_sum vdd vss
riref iref vss 17k
rvbn iref vbn 1
bcm_in vcm_in vss v = v(vdd,vss) - 0.15
bcm_sum vcm_sum vss v = v(vdd,vss) - 0.10
.ends bias_gen

.subckt ctle_input padp padn cinp cinn vcm cal_en vdd vss
cc_p padp cinp 400f
cs_p cinp vss 600f
rb_p cinp vcm 50k
cc_n padn cinn 400f
cs_n cinn vss 600f
rb_n cinn vcm 50k
.ends ctle_input

.subckt ctle_hpf cinp cinn hpp hpn vcm pole0 pole1 vdd vss
cs_p cinp hpp 60f
rs_p hpp vcm 1k
cs_n cinn hpn 60f
rs_n hpn vcm 1k
.ends ctle_hpf

.subckt ctle_buffer cinp cinn bfp bfn vbn vdd vss
bp op vss v = v(vdd,vss) - 0.10 + 0.5*v(cinp,cinn)
bn on vss v = v(vdd,vss) - 0.10 - 0.5*v(cinp,cinn)
rp op bfp 100
cp bfp vss 106f
rn on bfn 100
cn bfn vss 106f
.ends ctle_buffer

.subckt ctle_summer hpp hpn bfp bfn outp outn mix0 mix1 mix2 vbn vdd vss
bk k vss v = (v(mix0,vss) > 0.35 ? 1 : 0) + (v(mix1,vss) > 0.35 ? 2 : 0) + (v(mix2,vss) > 0.35 ? 4 : 0)
bd d vss v = 1.6*(v(k)/8*v(hpp,hpn) + (8 - v(k))/8*v(bfp,bfn))
bp op vss v = v(vdd,vss) - 0.15 + 0.5*v(d)
bn on vss v = v(vdd,vss) - 0.15 - 0.5*v(d)
rp op outp 100
cp outp vss 130f
rn on outn 100
cn outn vss 130f
.ends ctle_summer

.subckt dfe_summer inp inn outp outn fbp fbn tap0 tap1 tap2 tap3 tap4 tap5 vbn vdd vss
bm m vss v = (v(tap0,vss) > 0.35 ? 1 : 0) + (v(tap1,vss) > 0.35 ? 2 : 0) + (v(tap2,vss) > 0.35 ? 4 : 0)
+ + (v(tap3,vss) > 0.35 ? 8 : 0) + (v(tap4,vss) > 0.35 ? 16 : 0)
bs s vss v = v(tap5,vss) > 0.35 ? -1 : 1
bd d vss v = 2*v(inp,inn) - 0.003*v(m)*v(s)*(v(fbp,fbn) > 0 ? 1 : -1)
bp op vss v = v(vdd,vss) - 0.15 + 0.5*v(d)
bn on vss v = v(vdd,vss) - 0.15 - 0.5*v(d)
rp op outp 100
cp outp vss 80f
rn on outn 100
cn outn vss 80f
.ends dfe_summer

.subckt sa_slicer inp inn clk q qb xp xn vdd vss
rxp xp vss 1g
rxn xn vss 1g
bcmp cmp vss v = v(inp,inn) > 0 ? 1 : 0
aadc [cmp clk] [cmp_d clk_d] slicer_adc
adff cmp_d clk_d NULL NULL q_d qb_d slicer_dff
adac [q_d qb_d] [q qb] slicer_dac
.model slicer_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model slicer_dff d_dff(clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model slicer_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends sa_slicer

.subckt slicer_trim xp xn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss
ropen xp xn 1g
.ends slicer_trim

.subckt margin_dac xp xn m0 m1 m2 m3 m4 m5 m6 vbn vdd vss
ropen xp xn 1g
.ends margin_dac

.subckt clk_buf ckp ckn ck_i ck_ib dck_i dck_ib vdd vss
bi ck_i vss v = v(ckp,vss)
bib ck_ib vss v = v(ckn,vss)
bdi dck_i vss v = v(ckp,vss)
bdib dck_ib vss v = v(ckn,vss)
.ends clk_buf

.subckt des_1to8 d clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
aadc [d clk ld] [dd ck ldd] des_adc
ainv ck ckb des_inv
agate [ckb ldd] gck des_and
as0 dd ck NULL NULL s0 NULL des_dff
as1 s0 ck NULL NULL s1 NULL des_dff
as2 s1 ck NULL NULL s2 NULL des_dff
as3 s2 ck NULL NULL s3 NULL des_dff
as4 s3 ck NULL NULL s4 NULL des_dff
as5 s4 ck NULL NULL s5 NULL des_dff
as6 s5 ck NULL NULL s6 NULL des_dff
as7 s6 ck NULL NULL s7 NULL des_dff
* the oldest bit sits in s7 at the load
ao0 s7 gck NULL NULL o0 NULL des_dff
ao1 s6 gck NULL NULL o1 NULL des_dff
ao2 s5 gck NULL NULL o2 NULL des_dff
ao3 s4 gck NULL NULL o3 NULL des_dff
ao4 s3 gck NULL NULL o4 NULL des_dff
ao5 s2 gck NULL NULL o5 NULL des_dff
ao6 s1 gck NULL NULL o6 NULL des_dff
ao7 s0 gck NULL NULL o7 NULL des_dff
adac [o0 o1 o2 o3 o4 o5 o6 o7] [q0 q1 q2 q3 q4 q5 q6 q7] des_dac
.model des_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model des_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model des_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model des_dff d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model des_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends des_1to8

.subckt clk_div8 ck_i ck_ib ld_i ld_q word_clk vdd vss
aadc [ck_i ck_ib] [ck ckb] div_adc
aload ck ld_d div_load
aword ck wclk_d div_word
aretime ld_d ckb NULL NULL ldq_d NULL div_dff
adac [ld_d ldq_d wclk_d] [ld_i ld_q word_clk] div_dac
.model div_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model div_load d_fdiv(div_factor=8 high_cycles=1 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
.model div_word d_fdiv(div_factor=8 high_cycles=4 i_count=4 rise_delay=5e-12 fall_delay=5e-12)
.model div_dff d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends clk_div8
