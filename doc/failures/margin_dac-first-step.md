# margin_dac: first step too large against the mean at ff_cold

With units returned through a 14-fin NMOS and 2.2 uA units, the step from code 0 to 1 at ff_cold was 3.46 mV while the steps fell to 0.93 mV near code 126 and the mean step was 1.40 mV, so the step error was 2.06 mV against 2 (decision search on codes 0, 1, 2, 4, …, 127 with the trial netlist, ff_cold, schematic, 2026-12-21). At tt the first step was 3.07 mV with a mean of 1.47 mV.

## Cause

The steps fell fastest over the first few codes (3.07, 2.61 and 2.29 mV a code at tt over codes 1, 2 and 3 to 4), faster per microamp than the degeneration accounts for later. At code 0 each cascode carries only its 6.6 uA bleed and runs in weak inversion, so the first units move its source, and with it the drains of the unit stacks, by tens of millivolts. The unit stacks' finite output resistance turns that into less current for every unit already on.

## Fix

The bleeds are three times wider (12 fins, about 20 uA a side at tt). The cascode's gate-source voltage then moves much less over the first units. At ff_cold the first step fell to 2.99 mV and code 64 rose from 112.0 to 116.2 mV, and the full ff_cold run gave a step error of 1.52 mV (doc/margin_dac.md, Results). The cost is about 27 uA more in each margin DAC.
