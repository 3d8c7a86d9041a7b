# DFE loop settling

The DFE is half rate with one tap fed back directly, so its loop must close within one UI. Slicer I decides on the rising edge of ck_i, its SR latch switches the tap pair of the Q summer, and the Q summer's output must settle before slicer Q samples it on ck_ib, 80 ps later. The same path runs from Q to I. The row `dfe_settle` holds this loop to 80 ps at every corner, with doubled wires as a stretch row (`dfe_settle_wire2x`).

`benches/blocks/dfe_settle.sp` measures the loop on the schematic. It holds the whole dfe level of `netlist/dfe.sp` (both summers, slicers I, E, Q and the dummy E slicer, and their trim and margin DACs at code 0), bias_gen fed from 20 µA, and clk_buf driven by 6.25 GHz sources with 15 ps edges through 50 Ω, as in the lane. Each tap is driven by the other phase's SR latch outputs (di/dib, dq/dqb), wired as in the dfe level, and the nets between blocks carry the lane's wire capacitors.

## Stimulus

The summers' common input (ctlep, ctlen) comes from an ideal level source behind 470 Ω a side, which is the ctle_summer's load, at a common mode of vdd − 0.15 V. In each case one slicer decides on 10 mV after a large opposite bit:

1. The deciding slicer's previous sample sees about 150 mV of the opposite sign (the pre level). The other slicer decides the same sign between the two, so both taps are known.
2. Just after the other slicer's sample, the input moves to the hold level. This level leaves 10 mV at the deciding slicer's input at its clock crossing, tap included.
3. The deciding slicer flips, its SR latch switches the other summer's tap, and the input stays put until the other slicer has sampled twice more (240 ps after the decision).

| Case | Deciding slicer | Decision | Summer measured | Tap code |
|---|---|---|---|---|
| 1 | I | 1 | Q | 18 |
| 2 | Q | 1 | I | 18 |
| 3 | I | 0 | Q | 18 |
| 4 | Q | 0 | I | 18 |
| 5 | I | 1 | Q | 31 |
| 6 | Q | 0 | I | 31 |

The cases are 560 ps apart in one transient of 3.48 ns with a 2 ps maximum step, the first decision at about 442 ps. Code 18, the largest tap that the lane trains, is the row's code. Full scale (31) is printed beside it at the cost of two more cases. The code steps from 18 to 31 at 2.38 ns, 300 ps before the fifth decision.

The levels that give 10 mV depend on the corner's summer gain, so the deck finds them itself. A short run of the first case (690 ps) at each code measures the deciding sample, and 160 ps later a second sample with 5 mV more at the summer input, which gives the gain near 10 mV. That second sample is on the third ck_i edge of the run, and `calibration_margin_ps` is the time left after it, the smaller of the two codes (doc/failures/dfe_settle-calibration-window.md). Both levels are corrected from it, and the other cases take the same levels, mirrored for a decision of 0. The whole transient is repeated with corrected levels until every deciding sample is within 1 mV of 10 mV, three times at most. One run was enough at every corner below.

## Measurement

For each case the time is counted from the deciding slicer's clock crossing at 50 % of vdd, at its own pin (ck_i for I, ck_ib for Q). The tap step is the other summer's differential output 225 ps after that crossing (settled, just before the other slicer's second sample) less its value at the crossing. The settling time is the last entry of the output into ±10 % of the step around its final value, searched up to the other slicer's next clock crossing, where that slicer samples the summer. Its kickback after that crossing is thus left out.

If the output is outside the band at the other slicer's crossing, the case has not settled. The deck then prints an error and no figures, and ngspice exits with status 1. It does the same when a case does not decide as intended, when a tap step has the wrong sign, or when a clock or output edge is missing.

`settle_ps` is the worst of cases 1 to 4. The band measure and the worst of each code are in `benches/blocks/dfe_settle_measure.sp`, which `tests/test_dfe_settle.py` runs on waveforms of known settling: a ring that enters the band twice, both polarities, the worst case first and last, a kick after the window, and waveforms that never settle or step the wrong way, which must fail.

| Figure | Meaning |
|---|---|
| settle_ps | worst settling time of cases 1 to 4 (the row) |
| settle_i_to_q_one_ps, settle_q_to_i_one_ps, settle_i_to_q_zero_ps, settle_q_to_i_zero_ps | cases 1 to 4 |
| tap_step_..._mv | the tap step of each case, signed |
| tcq_ps, tcq_i_one_ps, ... | deciding slicer's clock crossing to the later 50 % crossing of its SR outputs q and qb |
| ck_rise_ps | slowest 10–90 % rise of ck_i and ck_ib at the deciding edges |
| sample_min_mv, sample_max_mv | smallest and largest deciding sample (magnitude), all six cases |
| previous_min_mv | smallest previous sample of the deciding slicer (magnitude), cases 1 to 4 |
| level_runs | whole transients run to set the levels |
| calibration_margin_ps | time from the third ck_i edge to the end of the calibration run, smaller of the two codes |
| settle_full_scale_ps, settle_full_scale_i_to_q_one_ps, settle_full_scale_q_to_i_zero_ps | cases 5 and 6 at code 31 |
| tap_step_full_scale_..._mv, tcq_full_scale_ps, previous_full_scale_min_mv | step, clock to SR output and smallest previous sample of cases 5 and 6 |

## Start-up

The dfe level has no DC operating point at ss_cold: gmin stepping, source stepping and the transient fallback all fail, with trouble at node iref, as the lane did (doc/failures/lane-ss-cold-operating-point.md). Every run therefore starts with `uic` from a 100 ps ramp of vdd and iref. bias_gen filters vbn over 20 ns (20 kΩ and 1 pF), so the deck pulls vbn to the voltage of the iref diode through 10 Ω until 200 ps and then lets go. In a trial with the input held still at ss_cold and ff_cold, the summer outputs at every I sample from 282 ps on (the first case's previous sample) agreed within 0.01 mV. At tt, where the operating point solves, a start from it gave the same settle_ps within 0.01 ps.

## Results

Every device carries its junction geometry, and the SR latch is the direct-drive one of doc/failures/sa_slicer-sr-latch-junctions.md. The runs are `signoff sim signoff/rx_lane.toml dfe_settle --corner CORNER --at wire_scale=W` on 2026-12-21, schematic, one at a time beside other work, with W = 1 and 2. They were made at a 1 ps maximum step, before the deck went to 2 ps (Maximum step, below).

| Corner | settle_ps | I to Q, 1 / 0 (ps) | Q to I, 1 / 0 (ps) | tap step (mV) | clock to SR output (ps) | ck_rise_ps | full scale (ps) | full-scale step (mV) | calibration margin (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 31.5 | 31.5 / 31.5 | 31.5 / 31.5 | 123.7 | 26.0 | 10.1 | 32.5 | 204.6 | 85.8 |
| ss_hot | 42.6 | 42.6 / 42.6 | 42.6 / 42.6 | 133.9 | 36.2 | 13.7 | 43.9 | 204.9 | 79.1 |
| ss_cold | 39.9 | 39.9 / 39.9 | 39.9 / 39.9 | 135.8 | 33.7 | 10.9 | 41.8 | 216.6 | 81.4 |
| ff_cold | 24.6 | 24.6 / 24.6 | 24.6 / 24.6 | 109.4 | 19.8 | 8.2 | 25.0 | 184.5 | 90.0 |
| tt, doubled wires | 33.3 | 33.3 / 33.3 | 33.3 / 33.3 | 123.7 | 27.8 | 10.2 | 34.4 | 204.5 | 84.0 |
| ss_hot, doubled wires | 45.7 | 45.7 / 45.7 | 45.7 / 45.7 | 134.0 | 39.3 | 14.0 | 47.0 | 205.0 | 76.3 |
| ss_cold, doubled wires | 42.6 | 42.6 / 42.6 | 42.6 / 42.6 | 135.8 | 36.4 | 11.1 | 44.6 | 216.7 | 78.8 |
| ff_cold, doubled wires | 25.7 | 25.7 / 25.7 | 25.7 / 25.7 | 109.4 | 20.9 | 8.4 | 26.2 | 184.5 | 88.8 |

The row holds with at least 34 ps to spare at every corner and wire load, the worst being ss_hot with doubled wires (45.7 ps). Almost all of the time is the slicer's clock to SR output, which stays within its 40 ps budget everywhere (39.3 ps at ss_hot with doubled wires), and the summer reaches its band 4.8 to 6.4 ps after the later SR output crosses 50 %. The I and Q paths and both polarities agree within 0.01 ps, because the two phases are identical and their loads match (the dummy E slicer on Q). Full scale adds 0.4 to 2.0 ps. Every run needed only one whole transient, and the deciding samples came to 9.5 to 10.8 mV. The previous sample of cases 1 to 4 came to 141 to 150 mV, and at full scale 120 to 142 mV, because the main pair runs out of current against a tap of about 100 mV.

Before the latch changed, the same deck with junctions and the NAND latch gave the figures below (tt and ss_hot with `scripts/run_deck.sh benches/blocks/dfe_settle.sp CORNER`, the other cases with the leaf as it was swapped into the same deck, all on 2026-12-21, schematic). Without junctions the release run of 2026-12-20 had read 22.0 to 33.8 ps of settling and 18.5 to 30.7 ps of clock to SR output.

| Corner | settle_ps, NAND latch | clock to SR output, NAND latch (ps) | settle_ps, doubled wires | clock to SR output, doubled wires (ps) |
|---|---|---|---|---|
| tt | 39.3 | 32.6 | 41.0 | 34.2 |
| ss_hot | 51.8 | 45.2 | 54.8 | 48.2 |
| ss_cold | 48.9 | 41.3 | 51.3 | 43.8 |
| ff_cold | 31.7 | 25.2 | 32.7 | 26.2 |

With its old 610 ps calibration run the deck stopped at ss_hot before printing a figure (doc/failures/dfe_settle-calibration-window.md), so every case but tt with single wires ran with the 690 ps run, which changes no figure of the cases.

## Maximum step

The deck runs every transient at a 2 ps maximum step. ngspice takes that step almost everywhere in the deck, so the time points and the CPU time scale with it. The counts in this section are those of the deck with pulse sources, before the change in Sources and breakpoints. At 1 ps the two calibration runs took 768 time points each and the measured run 3821, so the calibration is 29 % of the work. At 2 ps the same runs take 420 and 2053 points, 0.54 of the total. No run is repeated (every case needed one measured run), and the measured run ends 11 ps after the last time it reads. The calibration runs keep 76 to 90 ps after their third clock edge on purpose (doc/failures/dfe_settle-calibration-window.md), so there is no length to cut.

Against 1 ps, every figure moved by 0.31 ps at most at all eight cases (settle_ps and ck_rise_ps at ff_cold), tcq_ps by 0.16 ps and the deciding samples by 0.06 mV. The 1 ps runs are `make -j2 dfe_settle_bench` with the deck at 1 ps, and the 2 ps runs are `scripts/run_deck.sh benches/blocks/dfe_settle.sp CORNER` (two at a time) with an `rusage trantime tranpoints` line after each transient to count the points, both on 2026-12-21, schematic. CPU is the user time of ngspice on a machine shared with other runs, which moves it by about 20 % from run to run. Run side by side at tt, the deck took 124 CPU s at 1 ps and 77 CPU s at 2 ps. At 2 ps `signoff sim signoff/rx_lane.toml dfe_settle --corner tt` gives the same 31.46 ps, and 33.24 ps with doubled wires.

| Case | settle_ps, 1 / 2 ps | settle_full_scale_ps, 1 / 2 ps | tcq_ps, 1 / 2 ps | ck_rise_ps, 1 / 2 ps | CPU s, 1 / 2 ps |
|---|---|---|---|---|---|
| tt | 31.49 / 31.46 | 32.42 / 32.29 | 25.98 / 25.91 | 10.04 / 10.03 | 142 / 88 |
| ss_hot | 42.57 / 42.48 | 43.83 / 43.83 | 36.14 / 36.10 | 13.62 / 13.82 | 137 / 88 |
| ss_cold | 39.88 / 39.75 | 41.75 / 41.65 | 33.65 / 33.64 | 10.93 / 11.06 | 145 / 77 |
| ff_cold | 24.52 / 24.22 | 24.98 / 24.84 | 19.76 / 19.67 | 8.21 / 8.52 | 149 / 80 |
| tt, doubled wires | 33.30 / 33.24 | 34.33 / 34.19 | 27.76 / 27.69 | 10.20 / 10.23 | 143 / 65 |
| ss_hot, doubled wires | 45.66 / 45.56 | 46.99 / 46.95 | 39.25 / 39.19 | 13.94 / 13.96 | 139 / 67 |
| ss_cold, doubled wires | 42.59 / 42.45 | 44.62 / 44.59 | 36.35 / 36.30 | 11.12 / 11.28 | 150 / 72 |
| ff_cold, doubled wires | 25.63 / 25.32 | 26.20 / 26.10 | 20.87 / 20.71 | 8.36 / 8.50 | 153 / 78 |

## Sources and breakpoints

A pulse or PWL source sets a breakpoint at each of its corners, and ngspice restarts at a tenth of the step after every one. The two clocks alone have about 88 corners in the measured run, and with the CTLE level and the tap code they cost about 300 of its 2053 time points at 2 ps. The deck therefore gives the clocks as B sources, the trapezoids of pulse(0 vdd 92.5p 15p 15p 65p 160p) written as a function of time, and the CTLE level and the tap code as B sources with pwl(time, ...). A pwl in a B source extrapolates its last segment, so each ends on a flat segment at 10 ns.

Without any breakpoints on the clocks, the full-scale settling at ff_cold moved 0.19 ps further from the 1 ps run (doc/failures/dfe_settle-breakpoint-free-clocks.md). The deck keeps the breakpoints that its figures depend on. vmark, a PWL source across 1 kΩ that drives nothing, has its corners at the source edges behind every clock edge that the deck times: the three ck_i edges of the calibration run, and for each case the deciding edge (its source edge starts 29.5 ps before the nominal decision at 442 + 560k ps) and the other slicer's next edge 80 ps later. These are 26 corners. The markers follow the case timing, so they must move with it. `tests/test_dfe_settle.py` checks that the clocks match pulse sources within 1 µV over the whole run and that every marker sits on a corner of those edges.

The table compares the deck as of commit 7f8beb0 with the one before it (43f39e7), both at 2 ps, and with the earlier deck at 1 ps. The runs are `scripts/run_deck.sh benches/blocks/dfe_settle.sp CORNER` with an `rusage all` line at the end, one at a time beside other work, schematic, 2026-12-21. The time points and iterations are those of the measured run. CPU is the user and system time of ngspice on a shared machine (load average 7 to 10 on 8 cores), which moves it by 10 to 20 % between runs.

| Case | settle_ps | settle_full_scale_ps | time points, before / after | iterations, before / after | largest change of a ps figure | largest change of an mV figure | largest ps difference from 1 ps | CPU s, before / after |
|---|---|---|---|---|---|---|---|---|
| tt | 31.46 | 32.29 | 2053 / 1832 | 7184 / 6558 | 0.001 | 0.03 | 0.14 | 32 / 25 |
| ss_hot | 42.48 | 43.83 | 2053 / 1832 | 6990 / 6393 | 0.003 | 0.01 | 0.20 | 30 / 26 |
| ss_cold | 39.75 | 41.65 | 2053 / 1832 | 7185 / 6633 | 0.001 | 0.02 | 0.13 | 35 / 27 |
| ff_cold | 24.22 | 24.84 | 2054 / 1832 | 7185 / 6542 | 0.000 | 0.18 | 0.31 | 34 / 25 |
| tt, doubled wires | 33.24 | 34.19 | 2053 / 1832 | 7248 / 6647 | 0.000 | 0.02 | 0.17 | 32 / 27 |
| ss_hot, doubled wires | 45.56 | 46.95 | 2053 / 1832 | 6864 / 6244 | 0.003 | 0.02 | 0.12 | 30 / 25 |
| ss_cold, doubled wires | 42.45 | 44.59 | 2053 / 1832 | 7151 / 6524 | 0.002 | 0.01 | 0.17 | 29 / 27 |
| ff_cold, doubled wires | 25.32 | 26.10 | 2054 / 1832 | 7182 / 6582 | 0.000 | 0.06 | 0.31 | 29 / 25 |

Run side by side, the deck before and after took 28.2 and 25.5 CPU s at tt and 26.7 and 24.6 CPU s at ss_hot, about 9 % less, as the iterations of the measured run. Every figure in ps stayed within 0.003 ps of the deck with pulse sources, and every case needed one measured run. The figures in mV that moved most are the smallest previous samples (previous_min_mv and previous_full_scale_min_mv), by up to 0.18 mV at ff_cold, towards the 1 ps values. The previous samples are read on source edges that carry no marker. `signoff sim signoff/rx_lane.toml dfe_settle --corner tt` at 7f8beb0 gave 31.46 ps and 33.24 ps with doubled wires, as before.

The largest difference from the 1 ps run is 0.311 ps, in ck_rise_ps at ff_cold and settle_ps at ff_cold with doubled wires. It was the same with pulse sources at 2 ps, so the deck at 2 ps sits 0.01 ps beyond 0.3 ps of the 1 ps run at ff_cold. The same deck at a 1.9 ps step came within 0.27 ps of the 1 ps run at all eight cases (0.26 ps at ff_cold, 0.18 ps at ff_cold with doubled wires), in 1939 time points and 6489 to 6995 iterations, 3 to 6 % fewer than the pulse sources at 2 ps. Its figures in ps moved by up to 0.21 ps from those at 2 ps, and previous_min_mv at ff_cold by 1.1 mV (the same runs, on the deck of 7f8beb0 with both steps at 1.9 ps). The deck stays at 2 ps. Two other attempts saved nothing we could keep: KLU left every figure and count the same (doc/failures/dfe_settle-klu.md), and calibration runs at 4 ps moved calibration_margin_ps by 0.63 ps from the 1 ps run (doc/failures/dfe_settle-coarse-calibration.md).

## Not covered

The deserialiser's inputs are not on di, dq and de, which carry the lane's wire capacitors only. Each is a 1-fin transmission gate, against the 48 gate fins of a tap pair on the same net. The crossed corners have not been run since the junction geometry went in.
