# margin_dac: steps grow with the threshold beyond about 150 mV

The first 8-bit DAC was the 7-bit one with a bit of 64 units added and units of 2 uA at tt, their sources tied to vss. At tt its steps ran from 2.3 mV near code 10 to 3.9 mV near code 60 (186 mV) and to 8.5 mV at code 80 (279 mV). The top codes would have broken the 5 mV step row long before code 127, and the step error row with it.

## Cause

This is the effect recorded in `margin_dac-ss-hot-top-step.md`, now over twice the range. The DAC pulls a current from one integration node, and the input must unbalance the StrongARM's input pair by the same current to bring the decision back to the middle. As the differential input grows the pair runs out of transconductance, so each further microamp needs more input. Near 280 mV at tt a step cost three times the input it cost near zero.

## Fix

The unit stacks of each side now return to vss through a resistor of 170 Ω (times res_scale) instead of directly. The resistor raises the units' common source by the side's total current, so each further unit adds a little less current than the one before. That compression works against the slicer's expansion. With 200 Ω and 2 uA units the slope at tt stayed between 1.9 and 2.4 mV a code from code 16 to code 96 (202 mV), against 2.4 to 3.9 mV without it over half that range. A 400 Ω resistor compressed too much (0.8 to 1.4 mV a code above code 60).

All figures are schematic, tt, from the search of `benches/margin_dac.py` run on a subset of codes with the trial netlists, 2026-12-21.

The resistor was later replaced by a 14-fin NMOS in triode, because the resistor's compression did not grow at ss_hot, where the expansion is strongest (`margin_dac-ss-hot-expansion.md`).
