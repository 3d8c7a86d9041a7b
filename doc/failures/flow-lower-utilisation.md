# flow: a sparser floorplan did not shorten detailed routing

Detailed routing takes the largest part of the controller's flow (407 s of 670 s in the bench run of 2026-12-21), and its first iteration leaves 956 markers at CORE_UTILIZATION = 45 and PLACE_DENSITY = 0.60. We tried 35 % and 0.50 to see whether a sparser placement would route in fewer or shorter iterations (`NUM_CORES=2 flow/run.sh`, 2026-12-21, with the RTL of that day).

## Result

The first iteration still left 862 markers, the router still needed four iterations (862, 61, 19, 0), and setup slack at the slow corner fell from 0.0343 to 0.0329 ns. The core grew to 1241 µm². The run shared the machine with other simulations, so its times (1464 s in the flow's own log) can't be compared with the bench's, but the iteration count, which sets the router's work, did not change.

## Fix

None needed: the floorplan stays at 45 % and 0.60. The density is not what sets the router's iteration count here, so the CI time has to come from the simulations instead.
