# slicer_trim: no operating point at ss_cold with four DAC references

The clock-to-output testbench at ss_cold, with two slicers and four DACs, stopped with "Transient op failed" after gmin and source stepping. Two DACs alone solved, and so did every other corner.

Each DAC's reference is a chain of eight NMOS carrying a few uA, and with four of them the default of 100 Newton iterations ran out. A nodeset of 0.33 V on vbn, which other benches use against a false ff_cold solution, made it worse here, since vbn sits at 0.365 V at ss_cold.

Our benches set `.options itl1=500` and no nodeset on vbn, and solve at all four corners. A level above that holds several of these DACs may need the same option.
