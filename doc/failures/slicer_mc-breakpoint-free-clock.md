# slicer_mc: a clock without breakpoints moves thresholds and a trim code

ngspice restarts at a tenth of the step after every corner of a pulse source, and a decision of 252 ps crosses seven of them, so about 20 of its 152 time points come from the clock. We tried two ways of giving the clock as a B source, `v = pwl(time, ...)` with the same trapezoids, which sets no breakpoints.

With the whole clock as a B source, seeds 1 to 10 at tt moved by up to 0.3 mV: the threshold at code 0 of seed 8 went from 7.65 to 7.95 mV, and those of seeds 1 and 3 by +0.2 mV. That trial also took node sets from a neighbouring code (slicer_mc-node-sets-from-a-neighbour.md), which leaves code 0 alone, so the moves at code 0 come from the clock.

We then kept the pulse source from the deciding edge on and gave only the first pulse, which primes the slicer, as a B source in series with it. That saved 6 to 7 % of the time points (76810 against 81702 at tt, 93062 against 99916 at ss_hot). Every threshold stayed within one 0.1 mV grid cell, but 15 of the 40 seeds moved by a cell at tt and 11 at ss_hot, and at ss_hot seed 10 ended on trim code 2 instead of 3. Its threshold at code 3 had been −0.05 mV, so a shift of one cell put it on the other side of zero, and its offset after trim went from −0.05 to −2.15 mV.

Both trials ran `benches.slicer_mc --corner CORNER` against the bench as of commit 43f39e7 (schematic, 2026-12-21).

## Cause

The second cycle starts from the state that the first leaves, and its decision depends on that state at the level of a grid cell. Any change to the time points of the first cycle, however small, moves some thresholds by a cell. Seeds whose threshold at the final code lies within a cell of zero then change their code, and a change of code moves the offset after trim by a whole step.

## Fix

None. The clock stays a pulse source, and the bench only takes changes that leave every decision the same. Reading the late decision from the same run is one (doc/slicer_mc.md).
