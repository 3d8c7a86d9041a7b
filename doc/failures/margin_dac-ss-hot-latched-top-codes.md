# margin_dac: slicer E held its last decision at the top ss_hot codes

With the 14-fin degeneration, slicer E's threshold at the top codes of ss_hot depended on how it was approached. We bisected it on decisions on the I summer (`benches/margin_summer.py`, ss_hot, schematic, 2026-12-22), every test after two cycles that the slicer decided 0, from code 112 upward and from code 127 downward. The two runs disagreed by up to 13 mV at one code (code 124 at 225.6 mV from below and 239.0 mV from above, at the summer output), and the run from 127 fell by 11.6 mV between codes 114 and 113. On the negative side the run from −127 stepped backwards twice (−0.53 and −0.38 mV from −125 to −123). The step error row fails on either.

## Cause

Slicer E latched. At code 124 we held the input at fixed levels in turn (CTLE-side differential, summer gain about 1.5), with a control section of our own on the same deck at ss_hot (schematic, 2026-12-22; its script stayed under build/ and is not in the repository). After cycles at 80 mV, a test at 160 mV decided 0. After one cycle at 200 mV, which decided 1, the slicer went on deciding 1 at 140 mV and at 120 mV, where from a 0 it decides 0 up to 158 mV. Its output nodes no longer reset evenly. Five picoseconds before the clock crossing outp and outn sat at 655 and 675 mV after a 0, and at 671 and 663 mV after a 1. During reset the DAC's current holds xn about 100 mV below vdd (560 mV against 615 mV on xp), so the latch NMOS on that side conducts through the reset and, with the cross-coupled PMOS, carries the last decision into the next evaluation.

The search made it look like a knee. Its primes go deeper while the slicer still decides 1, and a deep prime leaves the slicer in the state that decides 0, so the bisection moved between two thresholds about 14 mV apart (at the summer output) as its primes changed depth. The sign-off search on the ideal-source deck did not see this, because its quick roots come from one cycle near an extrapolated guess.

## Trials

Each trial changed the built margin_dac netlist only and ran the same two runs at ss_hot over codes 112 to 127.

| Change | Threshold at 127 (summer, mV) | Runs from 112 and from 127 |
|---|---|---|
| none (1.6 uA units, 14-fin degeneration) | 233.5 / 239.1 | up to 13 mV apart, a fall of 11.6 mV from 114 to 113 |
| 1.5 uA units | 216 / 220 | 3.19 mV against 2.26 mV at 120 to 121, runs of 1.3 to 1.6 mV steps from 115 to 119 |
| 1.41 uA units | 202 / 217 | steps of 7.0 and 11.2 mV from 122 to 124 in the run from 127 |
| 1.5 uA units, 12-fin degeneration | 196.1 / 196.6 | stretches of 1.1 to 1.4 mV and 2.2 to 2.6 mV steps |
| 10-fin degeneration | 184.2 / 184.1 | within 0.5 mV of each other at every code, steps 1.3 to 2.3 mV |

A smaller unit lowers every code by the same share, and the latch set in wherever the threshold passed about 195 to 200 mV. A narrower degeneration device compresses only the large codes, most at ss_hot where its resistance is highest, so it keeps slicer E below that level at the top code while the small codes, which set the model's margin step, barely move.

## Fix

N43 and N44 have 10 fins instead of 14. The figures at every corner are in doc/margin_dac.md, Results.
