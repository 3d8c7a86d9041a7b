# margin_dac bench: a breakpoint-free clock saves a tenth and bends the transfer

The clock of the threshold deck is a PULSE source, and ngspice puts a breakpoint at each of its four corners and restarts after each at a tenth of the step with first-order integration. That cost 14 of the 94 time points of a cycle. We replaced it in the bench's deck by a B source with the same trapezoid on the phase within the period,

```
bck ck_src 0 v = pwl(time - 9.25e-11 - 1.6e-10 * floor((time - 9.25e-11) / 1.6e-10), 0, 0, 1.5e-11, {vdd}, 8e-11, {vdd}, 9.5e-11, 0, 1.6e-10, 0)
```

which has no breakpoints. In a small ngspice deck the two sources agreed within 1 mV at eight times over three periods, at the middle of edges and on flat parts. Over codes 0 to 15 at tt the cycle took 83 time points instead of 94, and at a 1 ps step the two clocks gave the same thresholds within 0.011 mV. At 2 ps the B-source thresholds on those codes sat closer to the 1 ps ones than the committed bench's (0.06 against 0.17 mV at code 15).

The whole runs told otherwise. Each ran side by side with the committed bench at the same corner (`.venv/bin/python -m benches.margin_dac --corner CORNER`, schematic, 2026-12-21), and at tt both were compared with the committed bench at a 1 ps step. The counts of the pulse at 2 ps are from a later run of the same deck with `rusage all`.

| Figure | tt, pulse | tt, B source | tt, pulse at 1 ps | ss_hot, pulse | ss_hot, B source |
|---|---|---|---|---|---|
| range_pos_mv | 144.94 | 144.62 | 145.71 | 222.81 | 223.43 |
| range_neg_mv | 142.47 | 142.49 | 143.57 | 187.45 | 187.14 |
| step_max_mv | 2.11 | 2.08 | 2.08 | 3.50 | 3.58 |
| step_error_mv | 0.98 | 0.95 | 0.94 | 1.89 | 1.96 |
| step_min_mv | 0.59 | 0.76 | 0.76 | 0.63 | 0.20 |
| Codes more than 0.1 mV from the pulse at 2 ps | | 239 | | | 107 |
| Largest difference from the pulse at 2 ps (mV) | | 1.34 (−80) | | | 3.51 (−119) |
| Mean absolute difference from the 1 ps run (mV) | 0.24 | 0.78 | | | |
| Largest difference from the 1 ps run (mV) | 1.08 (−127) | 1.85 (116) | | | |
| Cycles | 1005 | 1015 | 943 | 1266 | 1382 |
| Time points | 94493 | 84269 | | 119027 | 114730 |
| Newton iterations | 298295 | 272822 | | 365725 | 356694 |
| CPU s | 244.3 | 223.2 | 399.5 | 312.8 | 285.3 |

## Cause

Between codes ±40 and ±120 the B-source thresholds sit about 1 % closer to zero than the 1 ps run, while the committed bench stays within 0.9 mV of it there and mostly within a few tenths. So the points that the breakpoints add around the clock edges are part of what keeps the 2 ps run near the 1 ps one. Our reading is that without them the buffered clock edge is sampled at whatever phase the 2 ps grid has, which makes the slicer's response to the DAC current come out slightly low. We did not check this further. At ss_hot the B source also made the step error worse, 1.96 against 1.89 mV, with the top negative codes scattered by up to 3.5 mV, and the run took 116 cycles more, so the saving there was 9 %.

## Fix

None. The bench uses the deck's pulse clock again. The time point and Newton iteration counts that the trial bench printed were kept, so each run records its deterministic cost.
