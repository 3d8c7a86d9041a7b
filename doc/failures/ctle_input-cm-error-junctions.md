# ctle_input: common-mode error at the first compared bit with junctions

With junction geometry patched into the lane's netlists, the CTLE input's common mode at the first compared bit sat 13.2 mV below vcm_in at tt, against the 10 mV that the lane checks (`ctle_in_cm_error_mv`). Without junctions the release run of 2026-12-20 read −5.0 to −7.0 mV over the corners.

## Cause

The error is the lane bench's start, not the circuit. The lane starts its transient from the deck solved at 35 °C (doc/failures/lane-ss-cold-operating-point.md), and with `uic` every node that `.ic` can't reach started at 0 V. Those are the BSIM-CMG devices' internal nodes. In the first few picoseconds they charged from the nodes around them, and the coupled CTLE input, held only by 800 kΩ on about 230 fF (τ = 184 ns), kept what it gave for the rest of the run. Junction capacitance on the switches at that node (the 48-fin series switches N1 and N2, and the 16-fin and 8-fin calibration switches) about doubled that charge.

We ran the lane deck for 24 UI from `benches.lane.build_deck` with fixed codes (pole 0, mix 3, tap 10, trims and margin 0), its own seed and bias solves and the same initial conditions, once with `uic` and once without (trial, 2026-12-21, schematic):

| Start | time 0 | 100 ps | 400 ps | 1 ns | 1.9 ns |
|---|---|---|---|---|---|
| tt, `uic` (mV) | −143.0 | −32.5 | −16.3 | −14.5 | −14.5 |
| tt, no `uic` (mV) | 0.0 | −43.0 | −4.4 | −1.8 | −1.8 |
| ss_cold, no `uic` (mV) | 0.0 | −43.8 | −4.8 | −1.9 | −1.8 |
| ff_cold, no `uic` (mV) | 0.0 | −42.2 | −4.0 | −1.7 | −1.8 |

With `uic` the input is 143 mV low at the first time point and stays 14.5 mV low, which is charge that went into the internal nodes. Without it, the dip near 100 ps, while bias_gen and the clocks start, is gone by 400 ps. It recovers far faster than the input's 184 ns corner, so it is not charge left on the input. The coupling network alone (`benches/blocks/ctle_input_wander.sp`, which solves its operating point) reads no error, as doc/failures/ctle_input-baseline-wander.md found.

Neither the calibration switches nor the divider needed a change. In the chip the input sits on its 184 ns corner for microseconds of training before data is compared, and cal_en falls once, long before that.

## Fix

`benches/lane.py` no longer passes `uic`. ngspice then solves the initial point with every node held at its `.ic` value, which sets the internal nodes to match, and lets go at the first step. This solves at ss_cold, where the corner's own operating point does not, because only the internal nodes are free.

| Lane (`signoff sim signoff/rx_lane.toml lane --corner CORNER --at wire_scale=1`, 2026-12-21, schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ctle_in_cm_error_mv | −2.51 | −2.80 | −2.46 | −0.93 |
| ctle_in_mean_mv | 0.69 | 0.70 | 0.68 | 0.77 |
| bit_errors of 160 | 0 | 0 | 0 | 0 |

These runs also carry the direct-drive SR latch of doc/failures/sa_slicer-sr-latch-junctions.md. Their ngspice CPU time (1076, 667, 597 and 1116 s) is no more than the release run's (1134, 769, 736 and 1178 s), so solving the initial point costs nothing that shows.
