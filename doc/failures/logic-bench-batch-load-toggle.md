# logic_bench: a batch that never started hung the bench

The first logic_bench run with batched words (the controller bench playing words worked out ahead, see doc/controller.md, Simulation speed) stopped in calibration_timeout and ran on at full CPU. The two cases before it had passed. The simulation time stayed at the start of the case while vvp kept running the word clock, so nothing would have ended it but signoff's time-out of 20 minutes.

## Cause

A batch starts when the bench toggles `batch_load` on rx_ctrl_bench, and the bench counted its toggles in each Harness from zero. The port keeps its value from one cocotb test to the next. calibration_saturation had left it at 1 after an odd number of loads, so the first load of the next case wrote 1 again. The value did not change, the player never armed, and the harness waited for a `batch_end` that could not come.

## Fix

The toggle count lives in the harness module, once per simulation, like the word clock. Every wait for the end of a batch also has a time-out of the batch length plus two word clocks (`with_timeout` in benches/logic/harness.py), so a player that does not start ends the case with an error instead of a hang. `tests/test_logic_batch.py` runs a batched and a word-by-word training one after the other in one simulation, and would catch a batch that never starts.
