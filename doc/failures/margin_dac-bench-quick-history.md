# margin_dac bench: jagged steps at ss_hot from the cycle before each measurement

With the NMOS-degenerated DAC (2.2 uA units, 20 uA bleeds) the quick search at ss_hot gave steps that jumped between about 1.5 and 2.8 mV from one code to the next from code 40 on, and the codes that fell back to the decision search landed up to 2.5 mV off their neighbours (4.58 mV from 62 to 63, 0.63 mV from 64 to 65, 5.19 mV from 68 to 69). The step error reached 2.54 mV by code 69 (`benches/margin_dac.py` search on a trial netlist, ss_hot, schematic, 2026-12-21). At tt the same netlist gave steps of 1.07 to 2.41 mV over codes 109 to 127, while the decision search on those codes in rising order gave 0.96 to 1.59 mV, and in falling order 1.05 to 2.16 mV.

## Cause

The bench primed only after a 1. A measured cycle therefore followed either a prime 20 mV below or the previous measured cycle, which had decided 0 by a fraction of a millivolt. At ss_hot slicer E's threshold moves by several millivolts with its last decision (`margin_dac-bench-decision-memory.md`), and a narrow 0 leaves it in a different state from a clear one. So the root a cycle gives depends on which of the two came before it, and the refinement did not settle within 0.2 mV on some codes, which then went to the decision search with the same mixed history.

## Fix

Every measured cycle now follows a prime: one cycle 20 mV below, repeated twice as deep until it decides 0, whatever the last decision. The prime after each code is gone, since the next code starts with its own. A code is now accepted from its first measured cycle when that cycle lands within 0.2 mV of its own root at a late delay, so a code still costs two cycles when the guess is good, four with one refinement. On the same ss_hot netlist the search then resolved codes 0 to 127 without a single fallback, and the steps ran smoothly (see doc/margin_dac.md, Results).

This is also the likely cause of the jagged top steps at ss_cold in the first 8-bit runs (`margin_dac-ss-cold-top-steps.md`).

One prime cycle was not enough near the top of the ss_hot range. With 1.6 uA units the steps from code 104 to 126 still scattered between 1.06 and 4.15 mV, which gave a step error of about 2.4 mV (`.venv/bin/python -m benches.margin_dac --corner ss_hot`, schematic, 2026-12-21, stopped at code −1). The same codes with a prime of two cycles ran smoothly from 1.53 to 3.15 mV (the bench's search on codes 0 and 100 to 117, same netlist and date), so the slicer there still remembers the decision before last. The prime is now two cycles. That costs about a third more CPU time.
