# flow: the stock Makefile stopped when make test ran in parallel

`make test` was changed to run the unit tests beside the sign-off (`make -j2 --output-sync=target unit-tests sign-off`). In the next clean-clone CI run (60dd9a0, 2026-12-21) logic_flow gave no value: ORFS stopped at its floorplan stage with "No rule to make target .../2_1_floorplan.sdc" and "Waiting for unfinished jobs". The rows flow_setup_slow to flow_period had no figure, and fault_layout could catch nothing, so the run ended SIGNOFF FAIL.

## Cause

MAKEFLAGS, with the job server of the outer make, reached the flow's own `make` through signoff and the bench, so the ORFS Makefile ran its stages in parallel. Its stage targets are not written for that.

## Fix

flow/run.sh unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow. Under `make -j2` it then ran past placement before we stopped it, and the CI run of 9b840f8 routed with the figures of the earlier runs (0.0343 ns setup slack at the slow corner, 0 route violations).
