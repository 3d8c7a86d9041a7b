# rx_ctrl: bit sums in place of $countones made Icarus slower

perf on vvp running rx_ctrl on random words showed about a quarter of the samples in string compares, dynamic casts and VPI value calls. Icarus runs `$countones` as a system function through its VPI, and rx_ctrl calls it in offset_cal, dfe_lms and prbs7_check, so we tried plain sums of bits instead.

## Result

Over 60,000 random words in a throwaway testbench (iverilog -g2012, vvp, 2026-12-21), written as continuous sums of the bits the RTL took 3.16 CPU s against 2.48 s with `$countones`, and written as a function of a byte it took 2.73 s against 1.93 s. The sums add an adder functor for each bit, and Icarus schedules each of them on every change.

## Cause

The VPI samples came from the testbench's own `$random` calls, two a word, not from the RTL. rx_ctrl itself spends its time in Icarus' AND, OR and XOR functors.

## Fix

None. The RTL keeps `$countones`, and no file of rtl/ changed.
