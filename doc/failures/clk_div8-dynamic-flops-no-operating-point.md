# clk_div8: no operating point with dynamic flops

The first cut of the divider used dynamic C2MOS master-slave flops (two clocked inverters and an output inverter, ten devices each). With the clocks held at their t = 0 levels, ngspice found no operating point for a single divider: dynamic gmin stepping, true gmin stepping and source stepping all failed and the transient never started.

The cause is the counter's feedback loop. With a clock level held, every opaque latch leaves its storage node connected only to off devices, so the loop through the Johnson flops and the next-state gate has no defined DC level and the Newton iteration wanders. Adding `.options rshunt=1e9` made it converge, which confirmed the cause, but the lane bench must not depend on such an option.

The fix was static master-slave flops: a transmission gate into each latch and a keeper inverter with a feedback transmission gate, so every node is driven in both clock phases. The divider now solves its operating point with dynamic gmin stepping, and `benches/blocks/clk_div8_start.sp` starts it from all sixteen counter states.
