# margin_dac: step rows missed at ss_cold

The first signoff run at ss_cold (`signoff sim signoff/rx_lane.toml margin_dac --corner ss_cold`, 2026-12-21, schematic) met both range rows (253.6 and 239.5 mV) but missed margin_step (5.42 mV from code 124 to 125, against 5) and margin_step_error (3.48 mV on the same pair, against 2). Above code 110 the steps alternate between about 1.3 and 5.4 mV from one code to the next, and one step near −74 is −0.06 mV.

## Cause

The measurement, most likely, not the DAC. At ss_cold slicer E's memory of its last decision is two to three times that at tt (`margin_dac-bench-decision-memory.md`), and in this run 33 codes fell back to the decision search, against 7 at tt and none at ff_cold. Near the top of the range the quick search accepted roots that depended on the cycles before them.

## Status

The bench's decision search (`--bracket`) on codes 0, 16, …, 96, 104, 110, 114, 116 and 118 to 127 at ss_cold found no alternation: the steps from 118 to 127 ran smoothly between 2.85 and 3.73 mV and T(127) was 255.0 mV, against 255.1 mV in the signoff run. We took the single prime 20 mV below for the cause, since it may leave the slicer at 1 at these codes, and made the prime repeat, twice as deep each time, until the slicer decides 0, as in the decision search. That did not cure it: a second signoff run with the repeated prime still missed both step rows (5.74 mV from 126 to 127, step error 3.78 mV, 26 codes by decision search, 440 CPU s), with the steps above code 110 jumping between 1.6 and 5.7 mV. The decision search gives smooth steps over the same codes, so the quick search still reads a threshold that depends on what came before it there, by up to about 1.5 mV. Open.

The cause was the cycle before each measurement after all (`margin_dac-bench-quick-history.md`). With a prime before every measured cycle, ss_cold ran with smooth top steps on a later netlist (1.85 uA units, NMOS degeneration): step_max 2.02 mV, step error 0.75 mV, no alternation above code 110 (`.venv/bin/python -m benches.margin_dac --corner ss_cold`, schematic, 2026-12-21). Closed.
