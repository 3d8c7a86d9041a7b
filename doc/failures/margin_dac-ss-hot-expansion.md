# margin_dac: steps of 5 to 12 mV at the top of the ss_hot range

With the final sizes (2 uA units at tt, 170 Ω degeneration, 0.2 fF a unit of padding) the DAC holds its step rows at tt and ff_cold but not at ss_hot. In `.venv/bin/python -m benches.margin_dac --corner ss_hot` (2026-12-21, schematic, stopped after codes 0 to 111) the steps stayed between 1.0 and 3.5 mV up to code 60 (135 mV), grew past 5 mV above code 80 (198 mV) and reached 8 to 12 mV above code 100. T(111) was 368 mV, against 231 mV at tt.

## Cause

The same expansion as in `margin_dac-expansion-at-large-thresholds.md`, at its strongest. The unit follows the NMOS strength (4.2/6 of its tt current at ss_hot), but the slicer's threshold shift per microamp at ss_hot is about 1.5 times its tt value (`margin_dac-ss-hot-top-step.md`), and the input pair at the ss_hot common mode runs out of transconductance at lower thresholds. The 170 Ω was chosen from tt and ff_cold, where it holds the top steps at 3.8 and 2.6 mV.

A larger resistor alone does not cure it. With the decision search on codes 0, 16, …, 64, 72, …, 120 and 127 (`--bracket` on those codes, schematic, 2026-12-21), 250 Ω with 2 uA units gave 218 mV of range at tt, while at ss_hot the mean step over 8 codes still grew from 2.0 mV near code 48 to 6.6 mV near 120 (T(127) = 373 mV). 300 Ω with 2.4 uA units gave 245 mV at tt and 2.1 to 12.4 mV at ss_hot (T(127) = 494 mV). The resistor compresses by about the same share at every corner, while the slicer's expansion at the top is several times stronger at ss_hot than at tt.

An NMOS in triode (gate at vdd) in place of each resistor follows the corner better but not enough. In the same decision search, 16 fins with 2 uA units held ss_hot to 8-code mean steps of 1.7 to 2.8 mV (T(127) = 252 mV) but left only 178 mV of range at tt. 18 fins with 2.4 uA units gave 245 mV at tt, 221 mV at ss_cold and 234 mV at ff_cold with steps of 1.5 to 2.7 mV, but 378 mV at ss_hot with steps growing to 6.2 mV. At the same code slicer E's threshold at ss_hot stays about 1.5 times that at tt, because the unit follows the NMOS strength while the slicer's shift per microamp grows at ss_hot.

## Fix

The resistors are now 14-fin NMOS in triode, the unit is 1.6 uA at tt instead of 2 uA, and the bleeds are 20 uA (`margin_dac-first-step.md`). The triode NMOS suits the corners better than the resistor. Its resistance rises with temperature and falls at ff_cold, where the slicer expands least. The unit is the largest that keeps ss_hot out of the steep part of the expansion. At 2.2 uA the steps at ss_hot reached 5.0 mV near code 119 (T(121) = 314 mV), and at 1.85 uA the largest was 4.33 mV, 2.35 mV above the mean (`margin_dac-switch-headroom.md`). A reference that falls with temperature would have let tt and ss_cold keep more range, but the NMOS strength reference hardly does (`margin_dac-reference-temperature.md`), so the range at tt and ss_cold is now short of what we aimed for. The figures are in doc/margin_dac.md, Results.
