# slicer_mc: a steeper regeneration rule takes more decisions

The estimate between two levels takes their distances from the threshold to be in the ratio exp(rate × Δt), with the rate measured on the waveforms between 0.05 and 0.3 V. Over the 40 seeds at tt, a fit of the regeneration times against the log of the distance (207 pairs of levels at the same seed and code, more than 0.15 mV from the threshold) gave a slope of 0.79 of that rule, and on the 319 pairs on either side of a threshold the corrected rule put the estimate within a median of 2.5 % of the bracket instead of 3.4 %.

In the bench it did the opposite. Dividing the exponent by 0.8 took 554 transients at tt against 534, with every threshold the same (`benches.slicer_mc --corner tt` on the bench of 5ea4a2e with the change, schematic, 2026-12-21).

## Cause

We think the fit misleads because it was made on the levels that the search had already chosen. The search uses the estimate mostly on brackets of a few tenths of a millivolt, where the error comes from the grid and from levels next to the threshold rather than from the slope.

## Fix

None. The rule is unchanged.
