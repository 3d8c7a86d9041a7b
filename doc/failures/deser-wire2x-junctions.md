# deser: no word at the slow corners with doubled wires and junctions

With junction geometry on every device, the lane with doubled wires delivered no word. At ss_cold no data or err output moved after the first nanoseconds while word_clk ran, so 37 of the 80 bits that the bench could align were wrong, with an eye of 213.6 mV at the DFE summer outputs and no slicer error. At ss_hot the bench stopped on "err0 ... has no I sample", which is the same failure seen from the err side (`signoff sim signoff/rx_lane.toml lane --corner CORNER --at wire_scale=2`, 2026-12-21, schematic). With single wires the lane carried 160 bits without error at tt, ss_hot, ss_cold and ff_cold.

## What was run

`benches/blocks/deser_word.py ss_cold_wire2x` and `ss_hot_wire2x` (clk_buf and the deser level alone, fed from slicer-like sources, 2026-12-21, schematic) stop with "no output changed after settling" at both corners. That bench has no sa_slicer and does not use the lane bench's start-up, so neither the direct-drive SR latch (doc/failures/sa_slicer-sr-latch-junctions.md) nor the lane's initial point (doc/failures/ctle_input-cm-error-junctions.md) is the cause.

## Cause

In both deser_word runs word_clk, dck_i and dck_ib toggle normally, but ld_i never rises (it stays below 20 mV), so the I and E registers never load. ld_q rises once at the start and then stays high. The divider counts, and the failure is in the load pulse. Since doc/failures/lane-ss-hot-wire2x-word-errors.md, clk_div8's load flop samples the decode of state 0000 on dck_ib, half a cycle after the counter moves on dck_i, and that note named this half-cycle path as the only new one. clk_div8 is built of 1-fin devices, on which junction capacitance and the doubled 0.3 fF wires weigh most, so this path is the first suspect. Its nodes have not been looked at yet.

## Fix

None yet. The decode and the load flop of clk_div8 must be timed at ss_hot and ss_cold with doubled wires, with deser_word's ld_i_setup_ps and ld_i_hold_ps at every corner, and then the lane run again with doubled wires. The row that needs it (eye_height_wire2x, stretch) cannot be read until then.
