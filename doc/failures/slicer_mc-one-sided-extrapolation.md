# slicer_mc: extrapolating the threshold from one side saves nothing

When the first level of a threshold search falls on the same side as the level at 0 V, the search bisects towards the far end of its bracket, which can cost three or four decisions (seed 4 at tt tried 6.4, 9.6, 11.2, 12.0, 11.5, 11.4 and 11.3 mV). We tried extrapolating from the two levels on the near side, with the same regeneration rule as the estimate between two sides: the distances from the threshold are in the ratio exp(rate × (t_near − t_behind)).

Over seeds 1 to 28 at tt (`benches.slicer_mc --corner tt`, schematic, 2026-12-21) the trial took 373 transients against 371, with every threshold the same. Seed 4 saved one decision, and seeds 15 and 20 lost two each.

## Cause

The regeneration rule is good to a few percent of the bracket between two sides (median 4 %, 80 % of pairs within 11 %, over the 364 pairs on either side of a threshold in the 40 seeds at tt), but extrapolation magnifies the error of the ratio. We also looked at the offset of the exponential growth across seeds as a one-sided estimate from a single level. Its spread was 1.5 ps, a factor of about 1.4 in the distance, no better than the bisection it would replace.

## Fix

None. The search is unchanged.
