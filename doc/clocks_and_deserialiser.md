# Clocks and deserialiser

clk_buf makes four clocks from the 6.25 GHz half-rate inputs ckp and ckn. ck_i and ck_ib clock the slicers (ck_i drives slicers I and E, ck_ib drives slicer Q and the dummy E slicer), and dck_i and dck_ib clock the deserialiser registers and the divider. Each clock has its own inverter chain, so the slicer edges never carry the register load. The deserialiser (`netlist/deser.sp`) holds three des_1to8 registers and clk_div8, and it turns the slicer decisions into data[15:0] and err[7:0] on word_clk.

## Slicer clocks

Each slicer chain is four inverters of 2, 5, 10 and 22 fins. A slicer's clock pin is 64 gate fins (the 28-fin clocked tail, two 16-fin integration-node resets and two 2-fin output resets), so the last stage drives about three times its own input once the wire is added, and the taper in front of it leaves only 2 fins on ckp and ckn. The I and IB chains are identical with identical loads, so the duty-cycle error and the skew between I and IB come only from the inputs. An even number of stages keeps ck_i in phase with ckp and cancels the pull-up and pull-down mismatch in the duty cycle.

The edge must rise in at most 15 ps (10–90 %) at ss_hot at this load, because the StrongARM's aperture and its kickback window follow the edge. Duty-cycle error and I/IB skew must each stay under 2 ps. The clocks' share of the energy budget is 1.5 mW at tt.

## Deserialiser clocks

The deserialiser chains are eight inverters (1, 1, 1, 1, 2, 3 and 6 fins, then 14 fins for dck_i or 24 for dck_ib), four stages longer than the slicer chains. dck_ib therefore rises about 102 ps after ck_i at tt, half a period plus about 20 ps. A slicer's output is valid from about 45 ps after its clock edge until about 20 ps after the next one, so the I and E registers, which shift on dck_ib, sample near the middle of that window. The Q register shifts on dck_i in the same way.

## Parallel load

des_1to8 is an eight-stage shift register (r1 to r8, r8 the oldest bit) with eight enable flops behind it. An enable flop takes its shift stage through a load transmission gate when ld is high at its clock edge, and otherwise recirculates its own output.

clk_div8 counts on dck_i with a four-flop Johnson counter and decodes state 0000. Its load flop samples that decode on dck_ib, so ld_i rises one whole cycle before the dck_ib edge that loads I and E and falls just after that edge. ld_q is ld_i taken again on dck_i, so the Q register loads on the dck_i edge 80 ps later, and each odd bit of the word is the Q sample taken one UI after the even bit below it. word_clk rises four I cycles after the load.

For example, at ss_hot with doubled wires ld_i rises 130.6 ps before its loading edge and falls 30.3 ps after it, while the enable flops' outputs move at most 43.2 ps after the same edge. ld thus falls together with the registers' own outputs, and its hold is the same race that every shift stage already wins. The load has two half-cycle paths, from the counter (on dck_i) to the load flop (on dck_ib) and from the load flop to the ld_q flop (on dck_i).

These two paths set the sizes of the decode and the load flops. The load flop's master is open while dck_i is high, so the decode of state 0000 (ldd) must settle in it within half a cycle of the count edge, and ld_i must fall well before the dck_i edge on which the ld_q flop samples it, 80 ps after the dck_ib edge that ends the load. With junction capacitance and doubled wires, 1-fin devices were too slow on both paths at ss_hot and ss_cold (doc/failures/deser-wire2x-junctions.md), so the output inverters of flops a and e have 3 fins, the decode NOR 4-fin series pull-ups and 2-fin pull-downs, and the load flop a 2-fin input gate, master inverter and slave gate. At ss_hot with doubled wires ldd now rises about 33 ps before the closing dck_ib edge, and ld_i falls about 48 ps before the ld_q flop's edge.

Until this change ld_i came from a flop on dck_i and rose only about 55 ps before the loading edge, and at ss_hot with doubled wires the enable flops lost ones (doc/failures/lane-ss-hot-wire2x-word-errors.md). The slicer chains had two stages, the second of 7 fins, whose edges rose in 26 ps at tt and 35 ps at ss_hot at the real load (doc/failures/clk_buf-slow-slicer-edges.md).

## Testbenches

`benches/blocks/clk_buf.sp` drives ckp and ckn with 15 ps edges through 50 Ω. ck_i and ck_ib carry the dfe level from `benches/blocks/clk_buf_load.sp`, with both summers fed 50 mV that flips every other I cycle, all four slicers with their DACs at code 0, and the lane's wires on the clock nets, and dck_i and dck_ib carry the deserialiser level with its inputs held. The deck measures the fourth I cycle. The rise and fall figures are 10–90 %, the worse of I and IB. The duty-cycle error is the high time less 80 ps and the skew is the 50 % crossing of ck_ib less that of ck_i, each the worse of I and IB or of both edges. The power is that of clk_buf's own supply over four whole cycles, which includes charging the slicer and register clock pins.

`benches/blocks/deser_word.py` writes slicer-like inputs (PRBS7 for I and Q, PRBS9 for E), each bit changing 20 or 45 ps after its own slicer clock edge, chosen with a fixed seed. It runs 100 I cycles through clk_buf and the deserialiser level and compares the 11 words after the first 2.5 ns, 264 bits in all. "ld before / after its edge" is the loading edge less ld's rising 50 % crossing, and ld's falling crossing less the edge, the worst over the 11 loads, with ld_i timed against dck_ib and ld_q against dck_i. The enable-flop clock to output is the worst delay from a register clock's rising edge to an output change. This bench loads ck_i and ck_ib with 3 fF each instead of the slicers, to keep its 16.6 ns run short. That only shifts its slicer-like inputs, which follow ck_i, by the difference in clock delay (1.4 to 1.9 ps over the eight runs, its tdi_ps against clk_buf.sp's ck_delay_i_ps).

## Results

All figures are from the schematic (the leaves' xschem netlists with the levels above), run on 2026-12-20.

Clock buffer, printed by `scripts/run_deck.sh benches/blocks/clk_buf.sp CORNER` (CORNER is tt, ss_hot, ss_cold, ff_cold, or one of them with `_wire2x` for doubled wires):

| Corner | ck rise, worse of I and IB (ps) | ck fall (ps) | duty-cycle error (ps) | I/IB skew (ps) | dck_ib after ck_i (ps) | clk_buf power (µW) |
|---|---|---|---|---|---|---|
| tt | 9.1 | 8.0 | 0.37 | 0.37 | 102.0 | 163 |
| ss_hot | 12.3 | 10.1 | 0.70 | 0.70 | 111.2 | 134 |
| ss_cold | 10.0 | 8.4 | 0.57 | 0.57 | 108.5 | 129 |
| ff_cold | 7.6 | 7.1 | 0.26 | 0.26 | 96.3 | 206 |
| tt, doubled wires | 9.3 | 7.9 | 0.44 | 0.44 | 111.8 | 174 |
| ss_hot, doubled wires | 12.5 | 10.1 | 0.96 | 0.96 | 126.5 | 145 |
| ss_cold, doubled wires | 10.1 | 8.2 | 0.70 | 0.70 | 122.6 | 140 |
| ff_cold, doubled wires | 7.7 | 7.1 | 0.27 | 0.27 | 102.7 | 217 |

The edge stays within 15 ps at every corner and wire load, not only at ss_hot, and duty-cycle error and skew stay under 1 ps. clk_buf takes 0.16 mW at tt of the clocks' 1.5 mW.

Word check and load timing, printed by `.venv/bin/python benches/blocks/deser_word.py CORNER` on 2026-12-21 with junction geometry on every device and the clk_div8 sizes above:

| Corner | bit errors / bits | ld_i before / after its edge (ps) | ld_q before / after its edge (ps) | enable-flop clock to output, worst (ps) | latency (ps) |
|---|---|---|---|---|---|
| tt | 0 / 264 | 141.4 / 17.9 | 137.3 / 23.3 | 27.2 | 2064 |
| ss_hot | 0 / 264 | 135.1 / 24.7 | 129.6 / 32.3 | 38.1 | 2093 |
| ss_cold | 0 / 264 | 137.2 / 22.4 | 131.7 / 29.6 | 34.9 | 2082 |
| ff_cold | 0 / 264 | 145.2 / 13.9 | 142.1 / 18.0 | 20.5 | 2048 |
| tt, doubled wires | 0 / 264 | 139.3 / 20.0 | 133.8 / 26.8 | 29.8 | 2077 |
| ss_hot, doubled wires | 0 / 264 | 130.6 / 30.3 | 123.6 / 38.8 | 43.2 | 2269 |
| ss_cold, doubled wires | 0 / 264 | 133.7 / 26.2 | 126.4 / 35.0 | 39.3 | 2260 |
| ff_cold, doubled wires | 0 / 264 | 143.9 / 15.2 | 139.8 / 20.2 | 22.1 | 2056 |

Every run delivered all 264 bits right, and ld_i and ld_q open at least 123 ps before their loading edges. The shortest hold is that of ld_i at ff_cold, where ld falls before the enable flops' outputs move.

`make -j2 clk_buf_bench deser_word_bench` runs both at all eight corners and wire loads and prints the main figures. With these sizes the lane at ss_hot with doubled wires carried 160 bits without error, with an eye of 141.9 mV (`signoff sim signoff/rx_lane.toml lane --corner ss_hot --at wire_scale=2`, schematic, 2026-12-21, figures in doc/failures/deser-wire2x-junctions.md). The lane at the other corners was not rerun with them, and `benches/blocks/des_margin.sp` (the first register stage's setup and hold) was not rerun with the new slicer chains, whose delay from ckp moved by under 0.6 ps.
