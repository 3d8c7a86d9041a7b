# slicer_trim: switched sources leave floating nodes on one side

A version with the unit drains on xp and xn and the magnitude switches at the sources gave +9 mV at code +0 and -9 mV at code -0 (threshold testbench at tt, earlier schematic).

On the selected side the units have their gates biased, so each idle cell's source node charges from the integration node every reset and discharges into it every evaluation. The other side's units are off and do not.

The magnitude switch now sits between the cascode and the unit, and the unit source is tied to vss. An idle unit pulls its own drain to vss and nothing floats.
