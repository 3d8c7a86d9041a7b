# RTL training tests: a table of summer levels per word made the lane testbench slower

The lane testbench of `tests/test_rtl_training.py` forms each sample as noise ± main cursor ± first post-cursor ∓ tap, three selections a sample. We tried working out the eight sums for {sent, last sent, last decided} once a word into a table and reading one entry a sample.

## Result

Over the eight cases, which gave the same result lines as before, Icarus took 35.3 CPU s with the table against 27.7 s without it in an earlier run of the same cases (2026-12-21, shared machine, not side by side). The eight-entry loop and its bit selects cost Icarus more statements a word than the selections they replaced.

## Fix

None. The testbench instead takes its PRBS7 bits and noise a word at a time from tables, which gave 25.3 CPU s against 31.6 s for the testbench at 43f39e7, run side by side (doc/controller.md, Simulation speed).
