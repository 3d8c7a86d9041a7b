# dfe_summer: vectors lost between analyses

In the operating-point testbench a second `op` made a new plot, and a vector from the first plot (the supply voltage) was no longer found. ngspice reported `RHS ... invalid` and the figures of the second operating point were missing.

We now copy such a value into a shell variable with `set vddval = "$&vdd_v"` right after the first analysis and use `$vddval` in the later `alter` lines and expressions.
