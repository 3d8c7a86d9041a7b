# slicer_mc: node sets taken from a neighbouring code move the thresholds

The operating point that gives the node sets of a new trim code takes about 0.3 s, because the references of the trim DAC need gmin stepping from a cold start, and a corner needs about 21 of them (6 s of about 120 s at ff_cold). We tried starting each new code's operating point from the node sets of the nearest code already solved, which converges without gmin stepping.

Thresholds at codes other than 0 moved by up to 0.2 mV. In a trial of seeds 1 to 12 at tt (`benches.slicer_mc --corner tt`, schematic, 2026-12-21), the offset after trim of seed 8 (code −1) went from 3.25 to 3.45 mV, and those of seeds 1 and 5 by 0.1 mV. Code 0, whose operating point is still solved from a cold start, kept every threshold.

## Cause

The two operating points agree only to ngspice's tolerances, and every transient of the code starts from them. A difference of that size in the starting state shifts the decisions near the threshold by a grid cell or two, as the note on node sets in doc/slicer_mc.md already says.

## Fix

None. Every new code is still solved from a cold start.
