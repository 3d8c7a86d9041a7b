# deser: no word at the slow corners with doubled wires and junctions

With junction geometry on every device, the lane with doubled wires delivered no word. At ss_cold no data or err output moved after the first nanoseconds while word_clk ran, so 37 of the 80 bits that the bench could align were wrong, with an eye of 213.6 mV at the DFE summer outputs and no slicer error. At ss_hot the bench stopped on "err0 ... has no I sample", which is the same failure seen from the err side (`signoff sim signoff/rx_lane.toml lane --corner CORNER --at wire_scale=2`, 2026-12-21, schematic). With single wires the lane carried 160 bits without error at tt, ss_hot, ss_cold and ff_cold.

## What was run

`benches/blocks/deser_word.py ss_cold_wire2x` and `ss_hot_wire2x` (clk_buf and the deser level alone, fed from slicer-like sources, 2026-12-21, schematic) stop with "no output changed after settling" at both corners. That bench has no sa_slicer and does not use the lane bench's start-up, so neither the direct-drive SR latch (doc/failures/sa_slicer-sr-latch-junctions.md) nor the lane's initial point (doc/failures/ctle_input-cm-error-junctions.md) is the cause.

## Cause

In both deser_word runs word_clk, dck_i and dck_ib toggle normally, but ld_i never rises (it stays below 20 mV), so the I and E registers never load. The divider counts, and the failure is in the load pulse.

We saved the divider's nodes in a 3 ns copy of deser_word.sp (same stimulus and clocks, schematic, 2026-12-21). The load flop's master is open while dck_i is high and closes on the dck_ib edge, so the decode of state 0000 (ldd, the NOR of a and e) must settle in the master within half a cycle of the count edge. At ss_hot with doubled wires that half cycle was used up as follows, counted from the dck_i edge that enters state 0000:

| Step | tt | ss_cold, doubled wires | ss_hot, doubled wires |
|---|---|---|---|
| dck_i to e falling (ps) | 22.1 | 34.0 | 37.0 |
| e falling to ldd rising (ps) | 13.4 | 23.2 | 26.0 |
| ldd rising before the closing dck_ib edge (ps) | 46.9 | 25.4 | 19.8 |
| highest level of the master node im (V) | 0.72 | 0.55 | 0.53 |

At both slow corners ldd arrived too late. The master node im rose through its 1-fin input gate to about 0.55 V, and when the gate closed the keeper, which had not flipped yet, pulled it back to 0. The flop never captured a 1, so ld_i stayed low in every cycle. The slow steps are the 1-fin output inverter of flop e, which drives about 7 fins of gate (the decode, the next-state gate and its keeper) besides junctions and wire, and the decode's rising edge through its series 2-fin PMOS.

With only the decode path faster, a second half-cycle path failed. ld_q is ld_i sampled on dck_i, 80 ps after the dck_ib edge that ends the load. The load flop's slave node `is` carries the 4-fin ld_i driver (8 fins of gate) and was charged through a 1-fin master inverter and a 1-fin slave gate, so at ss_hot with doubled wires ld_i fell 48.6 ps after dck_ib and only 28.6 ps before the dck_i edge. The ld_q flop missed that fall, and ld_q stayed high for two cycles (2146 to 2466 ps), which would have loaded the Q register twice.

## Fix

clk_div8 (schematic) now has these sizes, each with its reason beside the device:

| Devices | Before | After | Reason |
|---|---|---|---|
| out inverters of flops a and e (N11, N12, N59, N60) | 1 | 3 | a and e drive the decode besides their keepers, flop b (a) and the next-state gate (e) |
| decode series pull-up (N119, N120) | 2 | 4 | ldd rises on the half-cycle path |
| decode pull-downs (N121, N122) | 1 | 2 | ldd falls on the half-cycle path |
| load flop input gate (N65, N66) | 1 | 2 | ldd must settle in im before dck_ib |
| load flop master inverter (N67, N68) | 1 | 2 | `is` carries the 4-fin ld_i driver |
| load flop slave gate (N73, N74) | 1 | 2 | ld_i must fall well before the ld_q flop samples it |

No node was added and the logic is unchanged, so the start-up without reset and the operating point at ss_cold are as before (doc/failures/clk_div8-dynamic-flops-no-operating-point.md). In the same 3 ns copy, ldd now rises 32.6 ps before the closing edge at ss_hot with doubled wires and 36.7 ps at ss_cold with doubled wires, im reaches the rail, and ld_i falls 47.7 ps (ss_hot) and 51.8 ps (ss_cold) before the dck_i edge of the ld_q flop. The price is a shorter hold of ld_i after its loading edge at ff_cold, 14.7 ps against 20.4 ps before.

## Results

`.venv/bin/python benches/blocks/deser_word.py CORNER` with the new clk_div8 (schematic, 2026-12-21):

| Corner | bit errors / bits | ld_i setup / hold (ps) | ld_q setup / hold (ps) | enable-flop clock to output, worst (ps) | latency (ps) |
|---|---|---|---|---|---|
| tt | 0 / 264 | 141.4 / 17.9 | 137.3 / 23.3 | 27.2 | 2064 |
| ss_hot | 0 / 264 | 135.1 / 24.7 | 129.6 / 32.3 | 38.1 | 2093 |
| ss_cold | 0 / 264 | 137.2 / 22.4 | 131.7 / 29.6 | 34.9 | 2082 |
| ff_cold | 0 / 264 | 145.2 / 13.9 | 142.1 / 18.0 | 20.5 | 2048 |
| tt, doubled wires | 0 / 264 | 139.3 / 20.0 | 133.8 / 26.8 | 29.8 | 2077 |
| ss_hot, doubled wires | 0 / 264 | 130.6 / 30.3 | 123.6 / 38.8 | 43.2 | 2269 |
| ss_cold, doubled wires | 0 / 264 | 133.7 / 26.2 | 126.4 / 35.0 | 39.3 | 2260 |
| ff_cold, doubled wires | 0 / 264 | 143.9 / 15.2 | 139.8 / 20.2 | 22.1 | 2056 |

The lane at ss_hot with doubled wires (`signoff sim signoff/rx_lane.toml lane --corner ss_hot --at wire_scale=2`, schematic, 2026-12-21) now carries every word:

| Figure | Value |
|---|---|
| bit_errors / bits_checked | 0 / 160 |
| eye_height_mv (worse of I and Q) | 141.9 |
| eye_height_i_mv / eye_height_q_mv | 159.0 / 141.9 |
| eye_height_aperture_mv | 112.3 |
| err_errors (compared above / below threshold) | 0 (4 / 56) |
| e_threshold_mv | 112.4 |
| model_eye_height_mv, model_error_pct | 153.9, 8.5 % |
| margin_headroom_pct | 58.3 |
| energy_pj_per_bit | 0.170 |
| ck_rise_ps | 14.2 |
| latency_ui | 39 |
| trained codes (pole, mix, tap, trims I/Q/E, margin) | 0, 3, 13, 0/0/0, 53 |

The run exits 1 only because the pending row timing_agreement prints no figure. The lane at ss_cold with doubled wires was not rerun.
