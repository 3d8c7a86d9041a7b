# margin_dac: steps of 5 to 12 mV at the top of the ss_hot range

With the final sizes (2 uA units at tt, 170 Ω degeneration, 0.2 fF a unit of padding) the DAC holds its step rows at tt and ff_cold but not at ss_hot. In `.venv/bin/python -m benches.margin_dac --corner ss_hot` (2026-12-21, schematic, stopped after codes 0 to 111) the steps stayed between 1.0 and 3.5 mV up to code 60 (135 mV), grew past 5 mV above code 80 (198 mV) and reached 8 to 12 mV above code 100. T(111) was 368 mV, against 231 mV at tt.

## Cause

The same expansion as in `margin_dac-expansion-at-large-thresholds.md`, at its strongest. The unit follows the NMOS strength (4.2/6 of its tt current at ss_hot), but the slicer's threshold shift per microamp at ss_hot is about 1.5 times its tt value (`margin_dac-ss-hot-top-step.md`), and the input pair at the ss_hot common mode runs out of transconductance at lower thresholds. The 170 Ω was chosen from tt and ff_cold, where it holds the top steps at 3.8 and 2.6 mV.

A larger resistor alone does not cure it. With the decision search on codes 0, 16, …, 64, 72, …, 120 and 127 (`--bracket` on those codes, schematic, 2026-12-21), 250 Ω with 2 uA units gave 218 mV of range at tt, while at ss_hot the mean step over 8 codes still grew from 2.0 mV near code 48 to 6.6 mV near 120 (T(127) = 373 mV). 300 Ω with 2.4 uA units gave 245 mV at tt and 2.1 to 12.4 mV at ss_hot (T(127) = 494 mV). The resistor compresses by about the same share at every corner, while the slicer's expansion at the top is several times stronger at ss_hot than at tt.

## Status

Open. A data level of 230 mV is reached near code 90 at ss_hot (237 mV), so stronger compression that sets in above about 200 mV at ss_hot only (a degeneration device that follows the slicer's corner rather than a resistor), or a smaller unit with a larger resistor, are the next things to try. Either changes the balance at tt and ff_cold, and every corner has to be run again.
