# deser: no word at the slow corners with doubled wires and junctions

With junction geometry on every device, the lane with doubled wires delivered no word. At ss_cold every data and err output stayed at 0 while word_clk ran, so 37 of the 80 bits that the bench could align were wrong, with an eye of 213.6 mV at the DFE summer outputs and no slicer error. At ss_hot the bench stopped on "err0 ... has no I sample", which is the same failure seen from the err side (`signoff sim signoff/rx_lane.toml lane --corner CORNER --at wire_scale=2`, 2026-12-21, schematic). With single wires the lane carried 160 bits without error at tt, ss_hot, ss_cold and ff_cold.

## What was run

`benches/blocks/deser_word.py ss_cold_wire2x` and `ss_hot_wire2x` (clk_buf and the deser level alone, fed from slicer-like sources, 2026-12-21, schematic) stop with "no output changed after settling" at both corners. That bench has no sa_slicer and does not use the lane bench's start-up, so neither the direct-drive SR latch (doc/failures/sa_slicer-sr-latch-junctions.md) nor the lane's initial point (doc/failures/ctle_input-cm-error-junctions.md) is the cause.

## Cause

Not found yet. The deserialiser and clk_div8 are built of 1-fin devices, on which junction capacitance and the doubled 0.3 fF wires weigh most, and the load path of des_1to8 already lost its race once at ss_hot with doubled wires (doc/failures/lane-ss-hot-wire2x-word-errors.md). The ld_i and ld_q pulses and the enable flops' nodes have not been looked at with junctions.

## Fix

None yet. The first thing to try is the faster load path of doc/failures/lane-ss-hot-wire2x-word-errors.md (the ldb inverter from 2 to 6 fins, the load gates and the output inverters of r1 to r8 from 1 to 2 fins), which gave 0 errors in 264 bits at every corner and both wire loads before junctions, checked with deser_word at ss_hot and ss_cold with doubled wires and then in the lane. The rows that need the lane with doubled wires (eye_height_wire2x, stretch) cannot be read until then.
