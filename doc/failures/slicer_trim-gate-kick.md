# slicer_trim: kick on the unit gates makes the top codes too large

Without decoupling on the unit gate lines, code 31 gave 78 mV against 66 mV with 20 fF on each line, and the steps near full scale grew to 2.9 mV against 2.2 mV near zero (threshold testbench at tt, earlier schematic).

The cascode sources fall to 0 at the end of each evaluation and rise again in reset. The switched-on units couple that swing into their gate line through their gate-drain capacitance, in proportion to the code. The gate line is fed from vbn through a pass switch and recovers slowly.

A 20 fF capacitor holds each gate line in slicer_trim and 40 fF in margin_dac, which has twice the units.
