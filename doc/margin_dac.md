# Margin DAC

margin_dac moves slicer E's threshold by a sign-and-magnitude code from −63 to 63, nominally 2.5 mV a step. It pulls a binary-weighted current from one integration node of sa_slicer (xn for sign 0, which raises the threshold). The units come from a local reference that tracks the NMOS strength, as in slicer_trim, so the full range stays between about ±140 and ±170 mV over the four corners.

## Sign-off bench

`benches/margin_dac.py` finds slicer E's threshold at all 127 codes and prints the four rows over every code in order −63, …, −1, 0, 1, …, 63:

| Figure | Definition | Limit |
|---|---|---|
| range_pos_mv | threshold at 63 minus threshold at 0 | ≥ 80 |
| range_neg_mv | threshold at 0 minus threshold at −63 | ≥ 80 |
| step_max_mv | largest step between adjacent codes | ≤ 5 |
| step_error_mv | largest departure of a step from the mean step, (T(63) − T(−63)) / 126 | ≤ 2 |

It also prints the mean and smallest step, the code pair of the largest step and of the largest step error, the thresholds at −63, 0 and 63, and the CPU seconds of ngspice. The full list of thresholds is left in the run folder as thresholds.txt. The bench exits non-zero when ngspice fails, reports an error or stops short, or when any code has no threshold.

```
.venv/bin/python -m benches.margin_dac --corner tt          # build/runs/margin_dac-tt
make margin_dac_bench                                       # tt, ss_hot, ss_cold, ff_cold
make margin_dac_test                                        # tests/test_margin_dac.py
```

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR instead. Any corner with a header in build/corners can be given outside it.

### Circuit

The circuit is the threshold deck `benches/blocks/sa_slicer_threshold.sp`: sa_slicer with slicer_trim at code 0 and margin_dac on xp and xn, fed through 230 Ω from a differential source around vdd − 0.15 V, clocked at 6.25 GHz through a two-stage buffer, with the tap and deserialiser loads on q and qb. There is no mismatch. The bench takes the deck as it is and replaces only its `.control` section.

### Search

A decision costs a whole clock cycle of BSIM-CMG transient (about 0.5 CPU s), so the bench never restarts the transient. It runs one transient for codes 0 to 63 and another for −1 to −63, side by side. In each, ngspice is stopped in the reset phase of every cycle, the input source is altered, and the run resumes. Codes change the same way, so the DAC and the slicer stay in their clocked steady state from code to code.

Two properties of the slicer shape the search. The threshold depends on the previous decision, by about 0.07 mV at tt, so every decision that counts follows a 0. A cycle 3 mV below is put in after each 1 (6, 12 and 24 mV below if that still decides 1). Slower nodes take several nanoseconds to reach their clocked state after the operating point. At tt and code 32 the threshold drifted by about 1.4 mV over the first 13 cycles and was still moving, so each transient starts with 24 warm-up cycles.

For each code the bench starts from the previous threshold plus the mean of the last four steps. It settles one cycle 3 mV below, then takes two cycles 0.3 and 0.1 mV below. From these two it takes the secant root of the latch output split (outp − outn) at the latest of 15 to 60 ps after the clock edge where both splits are still under 0.15 V. The latest such delay is 25 to 30 ps at ff_cold and 40 to 50 ps at ss_hot. If neither split is small, the guess moves 1 mV towards the threshold, doubling while the decision stays the same. Decisions either side of the root then close on the threshold, widening until a 0 and a 1 are found and halving after that. The threshold is the midpoint of a 0 and a 1 at most 0.05 mV apart. A code takes five to six cycles on average.

The transient runs with a 2 ps step limit, where the threshold deck's own `.control` uses 0.5 ps. A 4 ps limit moved the threshold at code 0 by about 0.1 mV. The 2 ps limit was not compared with 0.5 ps.

`benches/blocks/slicer_threshold.py` holds one level for cycles 2 to 5 after the operating point, while the slow nodes still move. Its absolute thresholds can therefore differ from this bench's by about a millivolt. The two were not compared code by code.

## Results

Schematic, `.venv/bin/python -m benches.margin_dac --corner CORNER` as `make margin_dac_bench` runs it, in mV. CPU is the ngspice time of both transients together and varies by about 20 % with the load on the machine.

| Corner | range_pos | range_neg | step_max (codes) | step_error (codes) | Mean step | T(−63) | T(0) | T(63) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 159.51 | 159.24 | 3.67 (59 to 60) | 1.14 (59 to 60) | 2.53 | −159.20 | 0.04 | 159.55 | 403 |
| ss_hot | 153.21 | 151.60 | 3.73 (−56 to −55) | 1.31 (−56 to −55) | 2.42 | −151.05 | 0.55 | 153.76 | 503 |
| ss_cold | 141.47 | 141.13 | 3.49 (55 to 56) | 1.25 (55 to 56) | 2.24 | −140.87 | 0.26 | 141.73 | 450 |
| ff_cold | 168.46 | 168.30 | 3.81 (−60 to −59) | 1.13 (−60 to −59) | 2.67 | −168.15 | 0.15 | 168.61 | 444 |

All four rows hold at the four corners. The transfer bows upwards at both ends. At tt the steps average 2.2 mV from code 8 to 32 and 3.1 mV from 48 to 63 (and the same mirrored), so the largest step and the largest step error fall on the same pair near the ends at every corner. The step error keeps at least 0.7 mV from its limit, and the range at least 60 mV. The signoff run of 2026-12-20 gave the same four figures at every corner. The crossed corners are in doc/crossed_corners.md, and the doubled-wire corners were not run (the rows have none).

## Fault

`tests/faults/fault_circuit.patch` enters the xn-side unit of bit 5 (N38) as 23 fins instead of 32, a slip in one device size. We applied it with `git apply` to a copy of the project, netlisted again with `make netlists` and ran `python -m benches.margin_dac --corner tt` there (schematic):

| Figure | Fault | Limit |
|---|---|---|
| range_pos_mv | 130.90 | ≥ 80 |
| range_neg_mv | 158.33 | ≥ 80 |
| step_max_mv | 3.62 (−56 to −55) | ≤ 5 |
| step_error_mv | 19.57 (31 to 32) | ≤ 2 |

The step from 31 to 32 is −17.27 mV, so only the step error row catches the slip. Note that the negative codes from −32 down moved by about 1 mV as well, although bit 5 of the xp side is intact. The xn-side switches follow the magnitude whatever the sign, so the idle side's bit 5 stacks stay connected to the xn cascode and are charged and discharged every cycle, and their size shows in the threshold.
