# margin_dac: the strength reference barely falls with temperature

We wanted the unit to fall from ss_cold to ss_hot the way slicer E's threshold shift per microamp rises, so that ss_hot keeps a smaller range than ss_cold. The local reference (eight NMOS in series, gates at vdd, into a PMOS diode) does not do that. An operating point of the chain alone gave these currents (schematic, 2026-12-21):

| Series devices | tt (uA) | ss_cold (uA) | ss_hot (uA) | ff_cold (uA) | ss_hot / ss_cold |
|---|---|---|---|---|---|
| 1 | 23.0 | 16.9 | 15.3 | 33.1 | 0.91 |
| 4 | 10.4 | 7.7 | 7.1 | 14.7 | 0.92 |
| 8 | 6.1 | 4.5 | 4.2 | 8.5 | 0.93 |

## Cause

In these FinFETs, at these gate drives, the fall of the threshold voltage with temperature nearly cancels the fall of mobility. A shorter chain, with more gate drive on every device, gains little.

## Outcome

The reference stays as it was. The temperature dependence comes from the degeneration instead: an NMOS in triode with its gate at vdd, whose resistance rises with temperature, compresses more at ss_hot than at ss_cold (`margin_dac-ss-hot-expansion.md`). With that, ss_hot's range is still larger than ss_cold's at the same code, so ss_cold is short of the range we aimed for (doc/margin_dac.md, Results).
