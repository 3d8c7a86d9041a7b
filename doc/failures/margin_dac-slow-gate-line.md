# margin_dac: the unit gate lines settle over tens of cycles

With the bias reference of the 7-bit DAC (a 1:1 mirror of the 6 uA reference into the diode stack) and 1-fin pass switches into the 80 fF gate lines, slicer E's threshold kept moving for more than 30 clock cycles after a code change. At tt, with the input held at one level, the latch output split 50 ps after the clock edge drifted from 0.55 to 0.54 V over the last ten cycles at code 63 and from 0.43 to 0.36 V over thirty cycles after the change to code 64. The threshold search then closed on levels that depended on how long the code had been applied, and single steps came out 0.5 to 1 mV off (for example 0.80 mV between codes 56 and 57, where the neighbouring steps were 1.8 to 2.0 mV).

## Cause

Every cycle the cascode sources fall to vss and rise again, and the switched-on unit stacks couple that swing into their gate line (`slicer_trim-gate-kick.md`). A code change alters how much is coupled, so the line moves to a new level. It recovers through the 1-fin pass switch and the diode stack, whose transconductance at 6 uA is small against 80 fF and the gates of up to 381 unit fins.

## Fix

N5 now mirrors the reference 2:1 (12 uA) into a diode stack five units wide, which keeps the 2.4 uA unit, and the pass switches N7 and N9 have 4 fins. In the same test the split settled within one cycle of the change (0.369 V from the second cycle on). The cost is 6 uA more in each margin DAC.

Schematic, tt, a settling deck built on `benches/margin_dac.py`'s cycle (input at 133 mV, code 63 for 30 cycles and then code 64 for 30), 2026-12-21.
