# margin_summer: a run that started across a change of sign

The summer runs first took their operating point at code 0 and waited a number of cycles at their first code, 10 for a positive start and 40 for a negative one. At ss_hot with 10-fin degeneration (margin_dac bench, `--summer always`, schematic, 2026-12-22) the run from −112 read its first six codes 2.5 to 2.9 mV off the same run started from an operating point at −112, and the difference faded over about 15 ns. The three runs that keep the sign of code 0, or that start at −127 after the same 40 cycles, came out the same within 0.01 mV.

## Cause

Code 0 selects the positive side, so at −112 the negative side's gate line charged from zero through its 4-fin pass switch (doc/margin_dac.md, Circuit). Forty cycles, 6.4 ns, were not enough for the first codes of that run. The run from −127 spent about fifty more cycles on its first code, whose bracket starts wide, before it reached the next one, which may be why it did not show the same offset. We did not look further.

## Fix

The deck's code sources hold each run's first code through the operating point, and every run waits ten cycles. The step figures of the runs did not move by more than 0.5 mV, and none of them set a row.
