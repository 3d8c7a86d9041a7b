# Lane interfaces

This page fixes what each leaf can expect of its neighbours: port order, common-mode levels, swings, bias and code conventions. The levels above (`netlist/ctle.sp`, `netlist/dfe.sp`, `netlist/deser.sp`, `netlist/rx_lane.sp`) instantiate the leaves with exactly these port orders.

## Conventions

Every leaf is one xschem schematic in `xschem/leaves/`, netlisted by `make` into `build/xschem/<leaf>.spice` as a `.subckt` whose pins are in the order of the table below. Devices are `nfet.sym` and `pfet.sym` from `xschem/symbols/` (nmos_lvt and pmos_lvt, `l=20n`, size in `nfin`, instance names starting with N). Resistors and capacitors are the stock `res.sym` and `capa.sym` with values written as `{R*res_scale}` and `{C*cap_scale}`. Every local net of a leaf carries `{0.15f*wire_scale*cap_scale}` to vss; the pins are loaded by the level above.

The supply is 0.7 V at tt, 0.665 V at the ss corners and 0.735 V at ff_cold. A CML stage has a tail current mirrored from `vbn` and resistive loads, so its output common mode is vdd minus half of its tail current times its load, and that drop tracks `res_scale` while the current tracks iref.

## Bias

`bias_gen` sinks the 20 µA of `iref` in an nmos_lvt diode of 4 fins, so `vbn` is the gate voltage that gives 5 µA per fin at l = 20 nm. A block takes a tail of I by an nmos_lvt of I / 5 µA fins with its gate on `vbn`. Block testbenches make `vbn` the same way, from an ideal 20 µA into a 4-fin diode.

slicer_trim and margin_dac are the exception: their unit currents come from a local reference in each DAC, a PMOS diode fed by eight nmos_lvt in series with their gates at vdd, whose current follows the NMOS strength as the slicer's threshold shift per µA does. Only their bleeds mirror `vbn` (doc/failures/slicer_trim-vbn-step-spread.md).

| Reference | Level at tt | Made as |
|---|---|---|
| vbn | about 0.34 V | iref into a 4-fin nmos_lvt diode |
| vcm_in | vdd − 0.15 V | replica: mirrored current through a resistor from vdd, decoupled |
| vcm_sum | vdd − 0.10 V | replica of the ctle_buffer output common mode, decoupled |

## Nets between blocks

| Net | From | To | Common mode | Signal |
|---|---|---|---|---|
| rxp, rxn | channel | rx_term, ctle_input | set by the transmitter (0.35 V in the benches) | up to ±400 mV differential at DC |
| cinp, cinn | ctle_input | ctle_buffer, ctle_hpf | vcm_in | at most ±150 mV differential |
| hpp, hpn | ctle_hpf | ctle_summer | vcm_sum | at most ±150 mV differential |
| bfp, bfn | ctle_buffer | ctle_summer | vdd − 0.10 V ± 20 mV, equal to vcm_sum | at most ±150 mV differential |
| ctlep, ctlen | ctle_summer | dfe_summer I and Q | vdd − 0.15 V ± 50 mV | at most ±150 mV differential |
| sum_i_p/n, sum_q_p/n | dfe_summer | sa_slicer | vdd − 0.15 V ± 50 mV | main cursor ≥ 100 mV, at most ±300 mV |
| di/dib, dq/dqb, de/deb | sa_slicer | dfe_summer taps, des_1to8 | CMOS | rail to rail, valid from the clock's rising edge + 40 ps until the next rising edge + 40 ps |
| ckp, ckn | bench | clk_buf | CMOS | 6.25 GHz, rail to rail, 15 ps edges through 50 Ω |
| ck_i, ck_ib | clk_buf | slicers | CMOS | I drives slicers I and E, IB drives slicer Q and the dummy E load |
| dck_i, dck_ib | clk_buf | des_1to8, clk_div8 | CMOS | deserialiser and divider clocks |

## Codes

Codes are static CMOS levels (0 or vdd), bit 0 the least significant. Trim, tap and margin codes are sign and magnitude with the sign in the top bit.

| Code | Meaning |
|---|---|
| ctle_pole[1:0] | 0 to 3 raise the high-pass pole, 0 the lowest and 3 the highest |
| ctle_mix[2:0] | k turns on k high-pass unit pairs and 8 − k buffer unit pairs |
| dfe_tap[5:0] | sign 0, magnitude m: the summer output moves by −m LSB when the other phase decided 1 and by +m LSB when it decided 0 (cancels a positive first post-cursor) |
| trim_*[5:0] | sign 0, magnitude m: the slicer's threshold rises by m LSB (q = 1 needs inp − inn above it) |
| margin[7:0] | as the trim, for slicer E, about 1.1 mV a code at tt (doc/margin_dac.md) |
| cal_en | 1 opens the series switches of ctle_input and shorts the CTLE side to vcm_in |

## Leaf ports

| Leaf | Ports, in order |
|---|---|
| rx_term | rxp rxn vss |
| ctle_input | padp padn cinp cinn vcm cal_en vdd vss |
| ctle_hpf | cinp cinn hpp hpn vcm pole0 pole1 vdd vss |
| ctle_buffer | cinp cinn bfp bfn vbn vdd vss |
| ctle_summer | hpp hpn bfp bfn outp outn mix0 mix1 mix2 vbn vdd vss |
| dfe_summer | inp inn outp outn fbp fbn tap0 tap1 tap2 tap3 tap4 tap5 vbn vdd vss |
| sa_slicer | inp inn clk q qb xp xn vdd vss |
| slicer_trim | xp xn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss |
| margin_dac | xp xn m0 m1 m2 m3 m4 m5 m6 m7 vbn vdd vss |
| bias_gen | iref vbn vcm_in vcm_sum vdd vss |
| clk_buf | ckp ckn ck_i ck_ib dck_i dck_ib vdd vss |
| des_1to8 | d clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd vss |
| clk_div8 | ck_i ck_ib ld_i ld_q word_clk vdd vss |

In `sa_slicer`, xp and xn are the integration nodes (the drains of the input pair) that slicer_trim and margin_dac pull on. In `des_1to8`, q0 is the bit received first of the eight. In `dfe_summer`, fbp and fbn are the other phase's decision (q and qb).

## Word timing

data[15:0] carries bit 0 first; I samples are the even bits and each odd bit is the Q sample taken one UI after the even bit below it. err[k] is slicer E's decision on data[2k]. word_clk rises four I cycles after the parallel load, so data and err are stable for about ±600 ps around its rising edge.
