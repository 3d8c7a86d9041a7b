# sa_slicer: SR latch over its 40 ps budget with junction capacitance

Once every device carried its junction geometry, the slicer's clock to SR output in the DFE loop went from 30.7 to 45.2 ps at ss_hot, against a budget of 40 ps, and the loop's settling from 33.8 to 51.8 ps (dfe_settle, `scripts/run_deck.sh benches/blocks/dfe_settle.sp ss_hot`, 2026-12-21, schematic). At tt the same runs gave 32.6 and 39.3 ps. The figure is dfe_settle's `tcq_ps`: the slicers are clocked by clk_buf from 15 ps source edges through 50 Ω, and each SR output drives the other summer's tap pair and the lane's wire, as in `netlist/dfe.sp`. Only the deserialiser's input, a 1-fin transmission gate, is missing from that load.

## Cause

The SR latch was a pair of cross-coupled NAND gates. When outn falls, N12 lifts q at once, but qb can only fall through the N18 and N19 stack once q has risen, so the later output paid two gate delays, each into a load of 12-fin gates and drains. Junction capacitance (about 0.025 fF a fin of drain, from a trial at tt) slowed both gates, and the later output pays for it twice. In `benches/blocks/sa_slicer_tcq.sp` at ss_hot, q rose 43.8 ps after the clock and qb fell only at 55.6 ps.

## Fix

Each output now also gets a pull-down driven straight from the StrongARM, in the manner of the usual direct-drive SR latch. An inverter on outn (N20 and N21) turns on N24, which pulls qb down while N12 lifts q, and the same on the other side (N22, N23 and N25). Both outputs now move one gate after the StrongARM decides. The NAND stacks stay at 1 fin only to hold the outputs through reset, and the pull-ups went from 14 to 12 fins to take load off outn and outp.

Sizes were picked at ss_hot in dfe_settle with the leaf swapped for each trial (schematic, 2026-12-21):

| SR latch (pull-up / stack / direct pull-down / inverter P and N, fins) | tcq_ps | settle_ps |
|---|---|---|
| NAND latch as it was, 14 / 12 / none | 45.2 | 51.8 |
| 14 / 2 / 12 / 4, 2 | 37.8 | 43.8 |
| 14 / 2 / 14 / 6, 2 | 36.3 | 43.0 |
| 16 / 2 / 18 / 6, 2 | 36.9 | 43.4 |
| 14 / 2 / 16 / 8, 3 | 36.3 | 43.4 |
| 10 / 2 / 12 / 4, 2 | 36.8 | 43.8 |
| 12 / 1 / 12 / 5, 2 (chosen) | 36.2 | 42.6 |

Past about 12 fins of direct pull-down the StrongARM itself sets the delay, so more fins only load outn and outp. A last clk_buf stage of 28 fins instead of 22 sharpened ck_i from 13.7 to 12.0 ps but gained only 0.2 ps of clock to output (36.1 ps), so clk_buf keeps its 22 fins and its power.

With the chosen latch, dfe_settle under `signoff sim signoff/rx_lane.toml dfe_settle --corner CORNER --at wire_scale=1` (2026-12-21, schematic) gives a clock to SR output of 26.0 ps at tt, 36.2 ps at ss_hot, 33.7 ps at ss_cold and 19.8 ps at ff_cold, and 39.3 ps at ss_hot with doubled wires, against 32.6, 45.2, 41.3, 25.2 and 48.2 ps with the NAND latch. The loop settles in 24.6 to 42.6 ps, 45.7 ps at ss_hot with doubled wires. doc/dfe_settle.md has every corner. The slicer clocks' edges are unchanged (13.7 ps at ss_hot, 14.0 ps with doubled wires), and the lane's energy at tt was 0.192 pJ/bit with the new latch (`signoff sim signoff/rx_lane.toml lane --corner tt --at wire_scale=1`, 2026-12-21), against 0.194 pJ/bit in the trial with junctions and the NAND latch.

`benches/blocks/sa_slicer_tcq.sp` drives its slicers from a two-stage buffer of its own with 3 fF and 2 fF on q and qb. With junctions that buffer gives 16.2 ps edges at ss_hot, slower than clk_buf's 13.7 ps, and the deck reads 45.5 ps at ss_hot and 32.4 ps at tt with the new latch, against 58.1 and 41.0 ps with the NAND latch (`scripts/run_deck.sh benches/blocks/sa_slicer_tcq.sp CORNER`, 2026-12-21). It compares latches. The budget is held in dfe_settle, where clk_buf clocks the slicers and their outputs drive the real taps.

The latch does not touch the StrongARM's threshold: slicer_mc at ss_hot gives 3.95 mV after trim, worst of 40 seeds (`signoff sim signoff/rx_lane.toml slicer_mc --corner ss_hot`, 2026-12-21, schematic), against 4.35 mV in the release run without junctions.
