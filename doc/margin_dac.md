# Margin DAC

margin_dac moves slicer E's threshold by a sign-and-magnitude code from −127 to 127, about 0.85 to 1.3 mV a step on average depending on the corner. It pulls a binary-weighted current from one integration node of sa_slicer (xn for sign 0, which raises the threshold). The LMS loop parks slicer E on the data level, which lies between about 110 and 170 mV over the corners with junction geometry, and the vertical scan steps the code from there.

| Port | Use |
|---|---|
| xp, xn | slicer E's integration nodes |
| m0 … m6 | magnitude, m0 the least significant bit |
| m7 | sign, high for a negative code (threshold lowered) |
| vbn | bias of the two bleeds |
| vdd, vss | supplies |

## Circuit

Each side has its own cascode (24 fins, gate at vdd) and its own seven bit cells, and both sides' cells are switched by the same magnitude bits, so xp and xn always carry the same devices whatever the code. The sign only chooses which side's unit gates get their bias. This is the arrangement of slicer_trim, for the reasons in `doc/failures/slicer_trim-*.md`.

A bit cell is a switch (gate on the magnitude bit) above a unit stack of 2^k fins three high. The unit is 1.6 uA at tt. It comes from a local reference that follows the NMOS strength rather than from vbn, as in slicer_trim: eight NMOS in series with their gates at vdd set 6 uA in a PMOS diode, N5 mirrors it 4:1 into a diode stack fifteen units wide, and the pass switch of the selected side (4 fins) carries that bias onto an 80 fF gate line.

Three things differ from the 7-bit DAC besides the seventh magnitude bit. Each is needed to hold the step rows over the wider range.

- The units of each side return to vss through a 10-fin NMOS in triode (gate at vdd). The side's current raises the units' common source, so each further unit adds a little less current. This works against the slicer's own expansion at large thresholds, where the input pair runs out of transconductance and each further microamp needs more input (`doc/failures/margin_dac-expansion-at-large-thresholds.md`). The transistor's resistance rises with temperature, so it compresses most at ss_hot, where that expansion is strongest. A 170 Ω resistor in its place let the steps grow to 12 mV at ss_hot (`doc/failures/margin_dac-ss-hot-expansion.md`). With 14 fins slicer E latched at the top codes of ss_hot. Above about 200 mV at the summer output its outputs no longer reset evenly, because the DAC holds xn about 100 mV below vdd through the reset, and after a 1 it went on deciding 1 for inputs 40 mV below its threshold (`doc/failures/margin_dac-ss-hot-latched-top-codes.md`). With 10 fins the top code at ss_hot stays near 180 mV.
- The top node of bit k's stack carries an added (2^k − 1) × 0.2 fF. Every switched node has the same wire load whatever its weight, and the charge it takes and returns each cycle costs a fixed amount of threshold for each bit switched on. With the padding that cost grows with the weight, like the current (`doc/failures/margin_dac-switched-node-loss.md`).
- The diode stack runs at 24 uA and the pass switches have 4 fins, so the gate line recovers within a cycle from the kick of the cascode swing and from a code change that keeps the sign (`doc/failures/margin_dac-slow-gate-line.md`). A change of sign is slower. The newly selected side's gate line charges from zero through its 4-fin pass switch, and the new code's current takes several words to settle. In a summer run at ss_hot that went from code 0 to −112 and waited 40 cycles, the first six codes still read 2.5 to 2.9 mV off the same run started from an operating point at −112, over about 15 ns (margin_dac bench with 10-fin degeneration, schematic, 2026-12-22, before the runs took their operating point at their first code). The sweep waits 40 cycles after its change of sign, where the codes are small, and the summer runs start from an operating point at their first code.

Each side also carries a bleed of about 20 uA from vbn at every code (12 fins three high). It keeps the cascode's gate-source voltage nearly still over the first units, which otherwise made the first step half as large again as the steps near code 8 and broke the step error row at ff_cold (`doc/failures/margin_dac-first-step.md`). The reference, the diode stack and the bleeds cost about 70 uA in each margin DAC (slicer E and the dummy on the Q summer), against about 19 uA before the 8-bit change.

The unit and the degeneration are set by ss_hot. There the slicer's threshold per microamp is the highest and grows fastest at large thresholds, and above about 200 mV slicer E latches. With 1.85 uA units the top steps at ss_hot broke the step error row (`doc/failures/margin_dac-switch-headroom.md`), and a smaller unit than 1.6 uA did not keep slicer E from latching before the 10-fin degeneration did. Since the reference hardly falls with temperature (`doc/failures/margin_dac-reference-temperature.md`), what suits ss_hot also sets the range at the other corners, which is why tt, ss_cold and ff_cold end up with less range than the lane would like (Results).

## Sign-off bench

`benches/margin_dac.py` finds slicer E's threshold at all 255 codes (the sweep) and prints the four rows over every code in order −127, …, −1, 0, 1, …, 127. At ss_hot it also measures the top codes of each sign again, on the I summer (below), and the two step rows take the larger of the two parts:

| Figure | Definition | Limit |
|---|---|---|
| range_pos_mv | threshold at 127 minus threshold at 0 | ≥ 80 |
| range_neg_mv | threshold at 0 minus threshold at −127 | ≥ 80 |
| step_max_mv | largest step between adjacent codes, in the sweep or in a run on the summer | ≤ 5 |
| step_error_mv | largest departure of a step from the sweep's mean step, (T(127) − T(−127)) / 254, in the sweep or in a run on the summer | ≤ 2 |

It also prints the mean and smallest step, the code pair of the largest step and of the largest step error, the thresholds at −127, 0 and 127, the transient's time points and Newton iterations (transient_points, newton_iterations) and the CPU seconds of ngspice. The two counts do not depend on the machine's load, so they are the figures to compare when the bench's cost changes. The full list of thresholds is left in the run folder as thresholds.txt. The bench exits non-zero when ngspice fails, reports an error or stops short, or when any code has no threshold.

```
.venv/bin/python -m benches.margin_dac --corner tt          # build/runs/margin_dac-tt
.venv/bin/python -m benches.margin_dac --corner tt --bracket  # every code closed on decisions (slow)
make margin_dac_bench                                       # tt, ss_hot, ss_cold, ff_cold
make margin_dac_test                                        # tests/test_margin_dac.py, tests/test_margin_summer.py
```

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR instead. Any corner with a header in build/corners can be given outside it.

### Top codes on the I summer

At ss_hot the bench also runs `benches/margin_summer.py` on the deck `benches/blocks/margin_summer.sp`. There slicer E, with its trim at 0 and the margin DAC, and slicer I, with its trim at 0, sit on the I DFE summer at tap code 0, as the dfe level wires them. The summer is fed through 470 Ω × res_scale a side from the CTLE's output common mode (vdd − 0.15 V), the clocks come from clk_buf through 50 Ω with 15 ps edges, and bias_gen takes 20 µA into iref. Four runs, each its own ngspice beside the sweep, bisect slicer E's threshold on its decisions: codes 112 up to 127 (up), 127 down to 112 (down), and the same on the negative side (neg_up from −112, neg_down from −127). So every code is met twice, each time with another history. The operating point is taken at the run's first code, and ten cycles follow before the first test.

Every test follows two cycles 20 mV below it at the CTLE side that slicer E decided 0, with pairs twice as deep while it still decides 1. The bisection starts from the last threshold plus the last step and closes to 0.08 mV at the CTLE side. The threshold is the summer's differential output at slicer E's clock crossing, halfway between the last cycles either side of it. A run fails when a code is left unresolved, a prime never decides 0 or a clock crossing is missing.

The bench prints the sweep's own step figures (sweep_step_max_mv, sweep_step_error_mv), the runs' (top_step_max_mv, top_step_error_mv, top_RUN_step_error_mv for each run), the largest difference between two runs at one code (top_run_spread_mv) and the runs' CPU (summer_cpu_s), and leaves the thresholds in summer_thresholds.txt. `--summer always` makes the runs at any corner and `--summer never` leaves them out. In CI they run only at ss_hot, where slicer E comes nearest to latching, to keep the bench's CPU down. At the other corners they were run once with the committed netlist (Results).

### Circuit

The circuit is the threshold deck `benches/blocks/sa_slicer_threshold.sp`: sa_slicer with slicer_trim at code 0 and margin_dac on xp and xn, fed through 230 Ω from a differential source around vdd − 0.15 V, clocked at 6.25 GHz through a two-stage buffer, with the tap and deserialiser loads on q and qb. There is no mismatch. The bench takes the deck as it is and replaces only its `.control` section.

### Search

A decision costs a whole clock cycle of BSIM-CMG transient (about 0.35 CPU s), so one ngspice runs a single transient over every code, 0 to 127 and then −1 to −127. In each cycle ngspice is stopped at the start of reset, the input source and the code are altered, and the run resumes. Each of the two runs starts with 40 warm-up cycles, at code 0 and again where the sign flips, because the newly selected gate line charges from zero.

Two properties of the slicer shape the search.

- The threshold depends on the previous decision. After a 1 it falls by about 1 mV at tt, 3 mV at ss_cold and 6 to 10 mV at ss_hot (a staircase of input levels up and down at code 2; 6 mV with slicer_trim alone), and even a narrow 0 leaves the slicer in a different state from a clear one. Every measured cycle therefore follows a prime: two cycles 20 mV below, and further pairs twice as deep each time until one decides 0. Near the top of the ss_hot range the slicer still remembers the decision before last, so a single prime cycle left the top steps scattered by up to 1.5 mV (`doc/failures/margin_dac-bench-quick-history.md`).
- The latch output split (outp − outn) at a fixed delay after the clock edge is linear in the input only close to the threshold, and at early delays it carries an offset of its own. At 40 ps and earlier that offset moved the root by 0.1 to 1 mV at tt. Between 50 and 70 ps it is a few microvolts, but there the split stays under 0.15 V only within about 0.1 mV of the threshold.

For each code the bench guesses the threshold from the last step that toggled the same bits (the same trailing zeros of the magnitude), moved by the change in the mean of the last four steps. When one of those steps lies more than 5 mV from their median, the median takes the place of the mean, so that a single odd step (a faulty carry) does not throw the guesses of the four codes after it. It puts one cycle 0.1 mV below the guess and takes a root from the split at the latest delay still under 0.15 V, through that delay's slope. If that cycle lands within 0.2 mV of its own root at a late delay, the code is done. Otherwise it puts a cycle 0.08 mV below that root and takes the root again, up to four times until a cycle lands within 0.2 mV of its own root. Slopes are kept per delay and renewed whenever two cycles of a code stay small at one delay. With its primes a code takes three cycles when the guess is good and six with one refinement. Where this fails (the first codes of each run, and some codes at major carries) the bench falls back to the decision search of the 7-bit bench: a secant root of two cycles 0.3 and 0.1 mV below, each after a cycle 20 mV below, then decisions either side of it down to 0.05 mV, each after a prime. Far from the threshold only an early delay looks linear, and its secant can land hundreds of millivolts off, out of the bracket's reach. A secant root more than 20 mV from its cycles is therefore not taken, and coarse steps move the centre until a pair gives a nearer one (`doc/failures/margin_dac-fault-unresolved-ss-hot.md`).

The transient runs with a 2 ps step limit. A 4 ps limit made the steps about 1 % larger at tt and moved single steps by up to 0.3 mV, and 3 ps broke the step error row at ss_hot (`doc/failures/margin_dac-bench-3ps-step.md`). The same bench at a 1 ps limit (`MAX_STEP_PS = 1`, `--corner tt`, schematic, 2026-12-21, 943 cycles, on the netlist with 14-fin degeneration) gave thresholds within 1.08 mV of the 2 ps ones, 0.24 mV apart on average, with the largest differences at the end codes of the negative side. Its range_pos and range_neg were 145.71 and 143.57 mV, its step_max 2.08 mV and its step_error 0.94 mV.

Before the unconditional prime, we checked the quick search against the decision search on the previous netlist (2 uA units, 170 Ω) at tt over codes 0 to 32 (`--bracket` on those codes, schematic, 2026-12-21). The quick thresholds sat up to 0.16 mV higher, drifting slowly with the code, and no step differed by more than 0.06 mV. The decision search still primes only after a 1, and at ss_hot its thresholds scatter by a millivolt or two from code to code, so it is no longer a reference there.

`benches/blocks/slicer_threshold.py` holds one level for cycles 2 to 5 after the operating point, while the slow nodes still move. Its absolute thresholds can therefore differ from this bench's by about a millivolt. The two were not compared code by code.

### CPU

Nearly all of the bench's CPU time is the transient itself. A cycle of the sweep at tt takes about 94 time points (80 from the 2 ps limit, the rest after the four breakpoints of the clock) at 3.2 Newton iterations a point, and loading the devices takes about nine tenths of that. A code needs at least three cycles, two of prime and one measured, so with the warm-ups the sweep cannot fall much below 850 cycles. A cycle of the summer deck costs about twice one of the sweep's, because it carries the summer, slicer I, clk_buf and bias_gen, and a code of the summer runs takes about four decisions of three cycles each. The four summer runs therefore cost about twice the sweep, which is why CI makes them at ss_hot alone. The split readings of the sweep cost about 1 % of a run, and reading them off each cycle's own points saved nothing measurable (`doc/failures/margin_dac-bench-cpu-in-the-transient.md`).

The sweep's budget is 300 CPU s a run in CI. We measured five ways to cut it. The solver options kept the thresholds but saved 3 % at most, and the changes that saved more moved thresholds by a millivolt or more or broke a row.

| Change | Cost | Thresholds and rows | Note |
|---|---|---|---|
| Clock as a B source without breakpoints | 83 instead of 94 time points a cycle, 9 % less CPU at tt and ss_hot | up to 1.3 mV off at tt and 3.5 mV at ss_hot, further from a 1 ps run than the bench; step_error 1.96 mV at ss_hot | `doc/failures/margin_dac-bench-breakpoint-free-clock.md` |
| B-source clock at a 3 ps step | 56 time points a cycle | step_error 4.34 mV at ss_hot, range_neg down by 7 mV | `doc/failures/margin_dac-bench-3ps-step.md` |
| One prime cycle | 68 % more cycles at 20 mV, 31 % fewer at 80 mV (ss_hot, codes 96 to 120) | up to 1.0 mV off at 20 mV, 4.4 to 9.8 mV higher at 80 mV | `doc/failures/margin_dac-bench-single-prime.md` |
| KLU | the same iterations, factor and solve are 4 % of the transient | unchanged | `doc/failures/margin_dac-bench-solver-options.md` |
| reltol 2e-3, or vntol 1e-5 with abstol 1e-10 | 1.6 and 2.6 % fewer Newton iterations | within 0.008 mV | `doc/failures/margin_dac-bench-solver-options.md` |

These were measured on the netlist with 14-fin degeneration (2026-12-21). What is left is the number of cycles and the cost of each, so meeting the budget needs another way of measuring the steps, not a tuning of this search.

## Results

Schematic, `.venv/bin/python -m benches.margin_dac --corner CORNER --summer always` on the committed netlist and bench (2026-12-22), in mV. This is the bench that signoff runs, outside signoff and with the summer runs at every corner, where signoff makes them at ss_hot alone. The four corners ran at once on eight cores, each with its five ngspice processes, so the CPU figures are high by an unknown share. The sweep's thresholds at tt came out the same to the last digit of thresholds.txt in a second run.

| Corner | range_pos | range_neg | step_max (codes) | step_error (codes) | Mean step | Smallest step (codes) | T(108) / T(−108) | Step 63 to 64 | Sweep CPU s | Decision search |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 116.2 | 114.2 | 2.11 (0 to 1) | 1.20 (0 to 1) | 0.91 | 0.35 (−112 to −111) | 103.3 / −100.8 | 0.71 | 281.7 | 7 |
| ss_hot | 173.3 | 147.8 | 2.81 (−127 to −126) | 1.55 (−127 to −126) | 1.26 | −0.22 (−112 to −111) | 147.0 / −120.7 | 0.59 | 274.5 | 3 |
| ss_cold | 111.9 | 106.4 | 1.76 (0 to 1) | 1.05 (−127 to −126) | 0.86 | −0.19 (−127 to −126) | 96.8 / −92.1 | 0.66 | 236.2 | 1 |
| ff_cold | 107.3 | 107.7 | 2.25 (0 to 1) | 1.46 (−105 to −104) | 0.85 | −0.61 (−105 to −104) | 99.0 / −98.7 | 0.74 | 239.3 | 1 |

The top codes on the I summer, from the same runs:

| Corner | top_step_max (code) | top_step_error (code) | Largest departure in up / down / neg_up / neg_down | top_run_spread | Summer CPU s |
|---|---|---|---|---|---|
| tt | 0.95 (122 to 123) | 0.39 (−114 to −113) | 0.28 / 0.28 / 0.38 / 0.39 | 0.24 | 571.1 |
| ss_hot | 2.48 (126 to 127) | 1.22 (126 to 127) | 1.22 / 1.13 / 0.99 / 1.04 | 4.56 | 669.6 |
| ss_cold | 1.08 (118 to 119) | 0.29 (119 to 120) | 0.28 / 0.29 / 0.20 / 0.28 | 0.16 | 581.8 |
| ff_cold | 0.63 (113 to 114) | 0.54 (−123 to −122) | 0.53 / 0.54 / 0.53 / 0.54 | 0.17 | 582.3 |

All four rows hold at the four corners, in the sweep and on the summer. The narrowest margin is the step error at ss_hot, 1.55 mV in the sweep from −127 to −126 and 1.22 mV on the summer from 126 to 127. At the other corners the transfer bows down gently towards the end codes, where the degeneration takes more of each unit than the slicer's expansion gives back, and the largest step is one of the first. A few steps run slightly backwards. The one at ff_cold (−0.61 mV from −105 to −104) follows code −105, which fell back to the decision search, whose threshold sits about half a millivolt off the quick search's there.

The two runs of one sign on the summer agree within 0.24 mV at tt, ss_cold and ff_cold. At ss_hot they part by up to 4.56 mV at code 127 (188.6 mV from 112 up, 184.0 mV from 127 down) and 1.6 mV at −119, while each run's own steps stay within 1.22 mV of the mean step. Slicer E still remembers more than the two cycles of its prime there, so the run's path moves its threshold by a few millivolts, but it no longer latches. With 14-fin degeneration the same runs were 13.9 mV apart and fell by 11.1 mV from 114 to 113 (signoff/pending at 4b9156f and `doc/failures/margin_dac-ss-hot-latched-top-codes.md`).

The slicer is not symmetric at ss_hot. The same code pulls 173 mV of threshold from xn and 148 mV from xp, and code 0 already sits at 3.5 mV.

The range falls short of what we aimed for, at every corner except ss_hot. Against the model's data level in the CI run of 0582585 (the adapted code times the margin step that characterisation fits at ±16 codes, doc/datasheet.md, Margin DAC) it reaches:

| Corner | Model's data level | 1.2 × data level | Range (smaller side) | Code whose threshold reaches the data level |
|---|---|---|---|---|
| tt | 135 | 162 | 114.2 | beyond 127 |
| ss_hot | 107 | 128 | 147.8 | 79 |
| ss_cold | 137 | 165 | 106.4 | beyond 127 |
| ff_cold | 123 | 148 | 107.3 | beyond 127 |

So an LMS loop on the transistors would clip slicer E at tt, ss_cold and ff_cold, and only ss_hot keeps the 15 % headroom. The 10-fin degeneration took about 28 mV of range off the smaller side at tt, ss_cold and ff_cold, against 14-fin degeneration, to keep slicer E from latching at ss_hot. A larger unit raises every corner together, and ss_hot cannot take it (`doc/failures/margin_dac-switch-headroom.md`). Getting the range the lane wants needs a unit that falls from ss_cold to ss_hot by about a third more than the NMOS strength does (`doc/failures/margin_dac-reference-temperature.md`), or a threshold that does not depend on the slicer's transconductance, which is open.

The doubled-wire corners were not run, since no margin row asks for them.

## Fault

`tests/faults/fault_margin_dac.patch` (the fault fault_margin_dac) enters the xn-side unit of bit 5 (N41) as 23 fins instead of 32, a slip in one device size. Every positive code with bit 5 set loses 9 of that bit's 32 units. We applied it with `git apply` to a copy of the project, netlisted again with `make netlists` and ran `.venv/bin/python -m benches.margin_dac --corner CORNER` there (schematic). The tt column is the committed netlist and bench with the patch (`--summer never`, 2026-12-22). The ss_hot column is from 2026-12-21, on the netlist with 14-fin degeneration and the bench before the summer runs, and was not run again.

| Figure | tt | ss_hot (14-fin degeneration) | Limit |
|---|---|---|---|
| range_pos_mv | 109.20 | 204.15 | ≥ 80 |
| range_neg_mv | 115.20 | 188.12 | ≥ 80 |
| step_max_mv | 9.35 (63 to 64) | 14.50 (63 to 64) | ≤ 5 |
| step_error_mv | 11.41 (31 to 32) | 15.35 (95 to 96) | ≤ 2 |
| CPU s | 268.6 | 1024.2 (17 minutes of wall time) | |

At tt the step from 31 to 32 runs backwards (−10.52 mV) and the step from 63 to 64, where bit 5 switches off, is 9.35 mV. Both step rows catch the slip, while the negative codes keep their steps. The summer runs do not see this slip, because bit 5 is set at every code from 96 to 127, so it is the sweep that catches it. At ss_hot the search fell back to the decision search at the faulty steps and around them, and the faulted search took up to 28 minutes there, longer than the whole of CI may take, so this fault runs only in `signoff run --release` (`release = true` in signoff/rx_lane.toml). In CI the circuit fault is fault_circuit, a slip in the CTLE that the ctle_ac bench catches in seconds (doc/datasheet.md, Faults).

Before the search change, codes 122 to 127 found no threshold at ss_hot, so the bench exited with `margin_dac: no threshold at code 122` after about 23 minutes. The cause and the change are in `doc/failures/margin_dac-fault-unresolved-ss-hot.md`.
