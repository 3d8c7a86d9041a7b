# dfe_settle: a coarser calibration run moves the calibration margin

The two calibration runs of 690 ps take 29 % of the deck's time points at a 2 ps step. They only set the levels of the measured run, so we tried running them at a 4 ps step.

The levels were good enough (one measured run, deciding samples 9.87 to 10.03 mV at tt), and the settling figures stayed within 0.02 ps of the deck at 2 ps. calibration_margin_ps, which the deck prints, came out at 85.17 ps against 85.79 ps at 1 ps and 85.66 ps at 2 ps, since the third ck_i edge of the calibration run is timed on 4 ps steps. That is 0.63 ps from the 1 ps run (`scripts/run_deck.sh` on the trial deck at tt, schematic, 2026-12-21).

## Fix

None. The calibration runs stay at 2 ps.
