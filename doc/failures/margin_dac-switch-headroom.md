# margin_dac: bit pattern in the top steps at ss_hot

With 1.85 uA units, the 14-fin NMOS degeneration and the bench's unconditional prime, ss_hot missed the step error row on the positive side (`.venv/bin/python -m benches.margin_dac --corner ss_hot`, schematic, 2026-12-21, stopped at code −92). Above code 100 the steps that set bit 0 ran at 3.2 to 4.3 mV, those that set bit 1 at 2.3 to 2.8 mV and those that set bit 2 or higher at 1.8 to 2.8 mV. The largest step, 4.33 mV from 120 to 121, stood about 2.35 mV above the mean step of about 1.98 mV. The same pattern, weaker, ran through the lower codes (the step into 64 was 1.19 mV against 1.8 to 2.0 mV either side).

## Cause

Two things add up at the top of the ss_hot range. The slicer's own expansion makes the steps there about 1.5 times the mean, and a bit pattern of about ±0.4 mV rides on it. The switches are 1 fin for bits 0, 1 and 2 and a quarter fin a unit above, so bit 0's switch has four times and bit 1's twice the width per unit of the others. At the top codes of ss_hot the degeneration raises the units' sources the most and the cascode source sits lowest, so the units with the narrowest switches lose the most current.

## Trial that failed

Bits 0 and 1 were given a quarter fin a unit as well, as four and two 1-fin devices in series. The pattern then turned round and grew at the other corners: at tt the steps that set bit 0 fell to 1.1 to 1.4 mV against 1.5 to 2.1 mV for the carries near code 30, and at ss_cold near code 110 the steps ran 1.9 to 2.2 mV for bit 0 against 0.3 to 1.0 mV for the carries, one of them −0.01 mV (same bench, all four corners, stopped after 40 to 120 codes, 2026-12-21). The series stacks add internal nodes whose charge depends on the corner, so the change was taken back.

## Fix

The unit went down from 1.85 to 1.6 uA, which keeps ss_hot further from the expansion. The results are in doc/margin_dac.md, Results.
