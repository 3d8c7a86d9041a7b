# dfe_settle: clocks without breakpoints lose the full-scale settling at ff_cold

We tried giving every time-dependent source of the deck (the two clocks, the CTLE level and the tap code) as a B source with the same waveform, which sets no breakpoints. ngspice restarts at a tenth of the step after every corner of a pulse or PWL source, and the clocks alone have about 88 corners in the measured run of 3.48 ns.

The measured run went from 2053 to 1762 time points and from 7184 to 6368 Newton iterations at tt. At ff_cold, though, the full-scale settling moved away from the 1 ps run: settle_full_scale_ps was 24.650 ps against 24.983 ps at 1 ps (0.333 ps), and 25.895 against 26.198 ps with doubled wires (0.303 ps). The pulse sources at 2 ps give 24.844 and 26.101 ps there. The other corners stayed within 0.23 ps. The runs are `scripts/run_deck.sh` on the trial deck and on the deck at 1 ps, at the eight cases, schematic, 2026-12-21.

## Cause

The breakpoints at the corners of the source edges put short steps on every clock edge, which the deck's timed edges (the deciding clock, the other slicer's next clock and the third edge of the calibration run) depend on. Without them the fast edges of ff_cold are crossed in 2 ps steps.

## Fix

The clocks stay B sources, and a marker source (vmark, a PWL across 1 kΩ that drives nothing) puts back the breakpoints of only those source edges behind a timed clock edge: 26 corners instead of about 88. Every figure in ps then agrees with the pulse sources within 0.001 ps (doc/dfe_settle.md).
