# margin_dac bench: a 3 ps step limit scatters the top negative codes at ss_hot

With the clock as a B source (doc/margin_dac.md, Search) we tried a 3 ps step limit, the lane's own, to take about a third of the time points off every cycle. Over codes 0 to 15 at tt it looked close enough. Its thresholds sat 0.005 to 0.14 mV above a 1 ps run of the committed bench, against 0.01 to 0.17 mV for the committed bench at 2 ps, and the transient took 6010 time points and 21257 Newton iterations against 8905 and 28954 at 2 ps (`benches.margin_dac` search on those codes, schematic, 2026-12-21).

The whole run at ss_hot broke the step error row. Its figures against the committed bench at 2 ps, both run side by side on the same machine (`.venv/bin/python -m benches.margin_dac --corner ss_hot` with the step limit at 3 ps, schematic, 2026-12-21):

| Figure | 2 ps, pulse clock (committed) | 3 ps, B-source clock |
|---|---|---|
| range_pos_mv | 222.81 | 222.31 |
| range_neg_mv | 187.45 | 180.41 |
| step_max_mv | 3.50 (−118 to −117) | 4.49 (−127 to −126) |
| step_error_mv | 1.89 (−118 to −117) | 4.34 (−125 to −124) |
| step_min_mv | 0.63 | −2.75 |
| Cycles | 1266 | 1357 |
| Time points | 119027 | 76013 |
| Newton iterations | 365725 | 255083 |
| CPU s | 312.8 | 226.0 |

## Cause

From code −110 on, the quick roots at 3 ps wander by one to two millivolts from code to code, and codes −121 and −127 fell back to the decision search. Codes −125 and −126 came out 9.7 and 9.5 mV above the committed bench's, so three steps near the end run backwards. A StrongARM's threshold moves with the step limit, and at ss_hot near the top of the range, where the slicer expands and remembers its last decisions longest, 3 ps is too coarse for the split readings the quick search relies on.

## Fix

None at 3 ps. The bench keeps its 2 ps limit.
