# Margin DAC

margin_dac moves slicer E's threshold by a sign-and-magnitude code from −127 to 127, about 1.1 to 1.8 mV a step depending on the corner. It pulls a binary-weighted current from one integration node of sa_slicer (xn for sign 0, which raises the threshold). The LMS loop parks slicer E on the data level, which lies between about 110 and 170 mV over the corners with junction geometry, and the vertical scan steps the code from there.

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

- The units of each side return to vss through a 14-fin NMOS in triode (gate at vdd). The side's current raises the units' common source, so each further unit adds a little less current. This works against the slicer's own expansion at large thresholds, where the input pair runs out of transconductance and each further microamp needs more input (`doc/failures/margin_dac-expansion-at-large-thresholds.md`). The transistor's resistance rises with temperature, so it compresses most at ss_hot, where that expansion is strongest. A 170 Ω resistor in its place let the steps grow to 12 mV at ss_hot (`doc/failures/margin_dac-ss-hot-expansion.md`).
- The top node of bit k's stack carries an added (2^k − 1) × 0.2 fF. Every switched node has the same wire load whatever its weight, and the charge it takes and returns each cycle costs a fixed amount of threshold for each bit switched on. With the padding that cost grows with the weight, like the current (`doc/failures/margin_dac-switched-node-loss.md`).
- The diode stack runs at 24 uA and the pass switches have 4 fins, so the gate line recovers within a cycle from the kick of the cascode swing and from a code change (`doc/failures/margin_dac-slow-gate-line.md`).

Each side also carries a bleed of about 20 uA from vbn at every code (12 fins three high). It keeps the cascode's gate-source voltage nearly still over the first units, which otherwise made the first step half as large again as the steps near code 8 and broke the step error row at ff_cold (`doc/failures/margin_dac-first-step.md`). The reference, the diode stack and the bleeds cost about 70 uA in each margin DAC (slicer E and the dummy on the Q summer), against about 19 uA before the 8-bit change.

The unit is set by ss_hot. There the slicer's threshold per microamp is the highest and grows fastest at large thresholds, so that above about 230 mV each code costs 3.5 to 5 mV. With 1.85 uA units the top steps at ss_hot broke the step error row (`doc/failures/margin_dac-switch-headroom.md`). Since the reference hardly falls with temperature (`doc/failures/margin_dac-reference-temperature.md`), the unit that suits ss_hot also sets the range at the other corners, which is why tt and ss_cold end up with less range than the lane would like (Results).

## Sign-off bench

`benches/margin_dac.py` finds slicer E's threshold at all 255 codes and prints the four rows over every code in order −127, …, −1, 0, 1, …, 127:

| Figure | Definition | Limit |
|---|---|---|
| range_pos_mv | threshold at 127 minus threshold at 0 | ≥ 80 |
| range_neg_mv | threshold at 0 minus threshold at −127 | ≥ 80 |
| step_max_mv | largest step between adjacent codes | ≤ 5 |
| step_error_mv | largest departure of a step from the mean step, (T(127) − T(−127)) / 254 | ≤ 2 |

It also prints the mean and smallest step, the code pair of the largest step and of the largest step error, the thresholds at −127, 0 and 127, the transient's time points and Newton iterations (transient_points, newton_iterations) and the CPU seconds of ngspice. The two counts do not depend on the machine's load, so they are the figures to compare when the bench's cost changes. The full list of thresholds is left in the run folder as thresholds.txt. The bench exits non-zero when ngspice fails, reports an error or stops short, or when any code has no threshold.

```
.venv/bin/python -m benches.margin_dac --corner tt          # build/runs/margin_dac-tt
.venv/bin/python -m benches.margin_dac --corner tt --bracket  # every code closed on decisions (slow)
make margin_dac_bench                                       # tt, ss_hot, ss_cold, ff_cold
make margin_dac_test                                        # tests/test_margin_dac.py
```

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR instead. Any corner with a header in build/corners can be given outside it.

### Circuit

The circuit is the threshold deck `benches/blocks/sa_slicer_threshold.sp`: sa_slicer with slicer_trim at code 0 and margin_dac on xp and xn, fed through 230 Ω from a differential source around vdd − 0.15 V, clocked at 6.25 GHz through a two-stage buffer, with the tap and deserialiser loads on q and qb. There is no mismatch. The bench takes the deck as it is and replaces only its `.control` section.

### Search

A decision costs a whole clock cycle of BSIM-CMG transient (about 0.35 CPU s), so one ngspice runs a single transient over every code, 0 to 127 and then −1 to −127. In each cycle ngspice is stopped at the start of reset, the input source and the code are altered, and the run resumes. Each of the two runs starts with 40 warm-up cycles, at code 0 and again where the sign flips, because the newly selected gate line charges from zero.

Two properties of the slicer shape the search.

- The threshold depends on the previous decision. After a 1 it falls by about 1 mV at tt, 3 mV at ss_cold and 6 to 10 mV at ss_hot (a staircase of input levels up and down at code 2; 6 mV with slicer_trim alone), and even a narrow 0 leaves the slicer in a different state from a clear one. Every measured cycle therefore follows a prime: two cycles 20 mV below, and further pairs twice as deep each time until one decides 0. Near the top of the ss_hot range the slicer still remembers the decision before last, so a single prime cycle left the top steps scattered by up to 1.5 mV (`doc/failures/margin_dac-bench-quick-history.md`).
- The latch output split (outp − outn) at a fixed delay after the clock edge is linear in the input only close to the threshold, and at early delays it carries an offset of its own. At 40 ps and earlier that offset moved the root by 0.1 to 1 mV at tt. Between 50 and 70 ps it is a few microvolts, but there the split stays under 0.15 V only within about 0.1 mV of the threshold.

For each code the bench guesses the threshold from the last step that toggled the same bits (the same trailing zeros of the magnitude), moved by the change in the mean of the last four steps. When one of those steps lies more than 5 mV from their median, the median takes the place of the mean, so that a single odd step (a faulty carry) does not throw the guesses of the four codes after it. It puts one cycle 0.1 mV below the guess and takes a root from the split at the latest delay still under 0.15 V, through that delay's slope. If that cycle lands within 0.2 mV of its own root at a late delay, the code is done. Otherwise it puts a cycle 0.08 mV below that root and takes the root again, up to four times until a cycle lands within 0.2 mV of its own root. Slopes are kept per delay and renewed whenever two cycles of a code stay small at one delay. With its primes a code takes three cycles when the guess is good and six with one refinement. Where this fails (the first codes of each run, and some codes at major carries) the bench falls back to the decision search of the 7-bit bench: a secant root of two cycles 0.3 and 0.1 mV below, each after a cycle 20 mV below, then decisions either side of it down to 0.05 mV, each after a prime. Far from the threshold only an early delay looks linear, and its secant can land hundreds of millivolts off, out of the bracket's reach. A secant root more than 20 mV from its cycles is therefore not taken, and coarse steps move the centre until a pair gives a nearer one (`doc/failures/margin_dac-fault-unresolved-ss-hot.md`).

The transient runs with a 2 ps step limit. A 4 ps limit made the steps about 1 % larger at tt and moved single steps by up to 0.3 mV, and 3 ps broke the step error row at ss_hot (`doc/failures/margin_dac-bench-3ps-step.md`). The same bench at a 1 ps limit (`MAX_STEP_PS = 1`, `--corner tt`, schematic, 2026-12-21, 943 cycles) gave thresholds within 1.08 mV of the 2 ps ones, 0.24 mV apart on average, with the largest differences at the end codes of the negative side. Its range_pos and range_neg were 145.71 and 143.57 mV, its step_max 2.08 mV and its step_error 0.94 mV.

Before the unconditional prime, we checked the quick search against the decision search on the previous netlist (2 uA units, 170 Ω) at tt over codes 0 to 32 (`--bracket` on those codes, schematic, 2026-12-21). The quick thresholds sat up to 0.16 mV higher, drifting slowly with the code, and no step differed by more than 0.06 mV. The decision search still primes only after a 1, and at ss_hot its thresholds scatter by a millivolt or two from code to code, so it is no longer a reference there.

`benches/blocks/slicer_threshold.py` holds one level for cycles 2 to 5 after the operating point, while the slow nodes still move. Its absolute thresholds can therefore differ from this bench's by about a millivolt. The two were not compared code by code.

### CPU

Nearly all of the bench's CPU time is the transient itself. A cycle at tt takes about 94 time points (80 from the 2 ps limit, the rest after the four breakpoints of the clock) at 3.2 Newton iterations a point, and loading the devices takes about nine tenths of that. A code needs at least three cycles, two of prime and one measured, so with the warm-ups no corner can fall much below 850 cycles, about 365 s at the 0.43 CPU s a cycle that CI records. The split readings cost about 1 % of a run, and reading them off each cycle's own points saved nothing measurable (`doc/failures/margin_dac-bench-cpu-in-the-transient.md`).

| Run | Cycles | CPU s | step_error_mv |
|---|---|---|---|
| tt | 1005 | 691.5 | 0.982 |
| ss_hot | 1266 | 826.4 | 1.887 |
| ss_cold | 1046 | 708.7 | 0.809 |
| ff_cold | 931 | 498.2 | 1.431 |
| tt, fault_margin_dac | 1199 | 537.1 | 12.911 (31 to 32) |
| ss_hot, fault_margin_dac | 2356 | 1275.1 | 15.349 (95 to 96) |
| ss_cold, fault_margin_dac | 1151 | 535.4 | 11.462 (31 to 32) |
| ff_cold, fault_margin_dac | 1074 | 514.1 | 12.849 (31 to 32) |

Schematic, `.venv/bin/python -m benches.margin_dac --corner CORNER --run-dir build/runs/base-CORNER` on the committed netlist and bench (2026-12-21). The fault rows ran the same bench in a copy of the project with `tests/faults/fault_margin_dac.patch` applied and `make netlists` run again. Every figure that Results and Fault give came out the same to its last printed digit. The machine ran up to ten other simulations at the same time, so these CPU figures are about 1.5 times CI's (432 s at tt) and scatter by a fifth or more from run to run, while the cycle counts do not. On that machine the faulted ss_hot run took 27.7 minutes of wall time, more than the bench's time-out of 25 minutes then, which is now 40 minutes.

#### Against the CI budget

The bench's budget is 300 CPU s a run in CI, and the CI run of 43f39e7 took 447 to 581 s a run with eight jobs at a time. Measured with no more than one other run of ours beside it, the bench takes about 0.24 CPU s a cycle, so it would need to come down to about 200 s at every corner. At today's cost a cycle that is about 830 cycles, below the floor of about 845 that three cycles a code and the two warm-ups set. We measured five ways to cut it. The solver options kept the thresholds but saved 3 % at most, and the changes that saved more moved thresholds by a millivolt or more or broke a row. So the bench is unchanged apart from printing its two counts.

| Change | Cost | Thresholds and rows | Note |
|---|---|---|---|
| Clock as a B source without breakpoints | 83 instead of 94 time points a cycle, 9 % less CPU at tt and ss_hot | up to 1.3 mV off at tt and 3.5 mV at ss_hot, further from a 1 ps run than the bench; step_error 1.96 mV at ss_hot | `doc/failures/margin_dac-bench-breakpoint-free-clock.md` |
| B-source clock at a 3 ps step | 56 time points a cycle | step_error 4.34 mV at ss_hot, range_neg down by 7 mV | `doc/failures/margin_dac-bench-3ps-step.md` |
| One prime cycle | 68 % more cycles at 20 mV, 31 % fewer at 80 mV (ss_hot, codes 96 to 120) | up to 1.0 mV off at 20 mV, 4.4 to 9.8 mV higher at 80 mV | `doc/failures/margin_dac-bench-single-prime.md` |
| KLU | the same iterations, factor and solve are 4 % of the transient | unchanged | `doc/failures/margin_dac-bench-solver-options.md` |
| reltol 2e-3, or vntol 1e-5 with abstol 1e-10 | 1.6 and 2.6 % fewer Newton iterations | within 0.008 mV | `doc/failures/margin_dac-bench-solver-options.md` |

The bench as committed ran again at three corners after the counts were added (schematic, 2026-12-21). At tt and ss_hot its thresholds came out identical to those of the bench before the change to the last digit of thresholds.txt, and at ff_cold every figure of Results came out the same.

| Run | Cycles | Time points | Newton iterations | CPU s |
|---|---|---|---|---|
| tt | 1005 | 94493 | 298295 | 239.0 |
| ss_hot | 1266 | 119027 | 365725 | 294.2 |
| ss_cold | 1046 | 98347 | 306796 | 256.6 |
| ff_cold | 931 | 87537 | 284296 | 232.9 |
| tt, fault_margin_dac | 1199 | 112729 | 356001 | 297.2 |

`.venv/bin/python -m benches.margin_dac --corner CORNER --run-dir RUN` at commit 2a2a4c6, the fault row in a copy of the project with the same bench, `tests/faults/fault_margin_dac.patch` applied and `make netlists` run again. Each ran beside one other job of ours on a machine whose load stayed near eight, so the CPU figures are only roughly those of a run alone. The fault run gave the figures of the Fault section to the last printed digit (step_error 12.911 mV from 31 to 32), so margin_step_error still catches it. The ss_cold row ran the bench of 43f39e7 with `rusage all` in place of `rusage time`, the same deck apart from that line.

What is left is the number of cycles and the cost of each. The rows need every step, the thresholds need the two-cycle prime, and nine tenths of a cycle goes into loading the BSIM-CMG devices. Meeting the budget therefore needs another way of measuring the steps, not a tuning of this search.

## Results

Schematic, `.venv/bin/python -m benches.margin_dac --corner CORNER` on the committed netlist (2026-12-21), in mV. This is the bench that signoff runs, outside signoff, since signoff's run folder holds one corner at a time. CPU is the ngspice time of the one transient. These runs shared the machine with three other ngspice processes of ours and with other simulations, so the CPU figures are high by an unknown share. None of the corners was run alone. The last column counts the codes that fell back to the decision search.

| Corner | range_pos | range_neg | step_max (codes) | step_error (codes) | Mean step | Smallest step | T(108) / T(−108) | Step 63 to 64 | CPU s | Decision search |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 144.9 | 142.5 | 2.11 (0 to 1) | 0.98 (0 to 1) | 1.13 | 0.59 | 125.6 / −122.8 | 0.95 | 391.5 | 0 |
| ss_hot | 222.8 | 187.4 | 3.50 (−118 to −117) | 1.89 (−118 to −117) | 1.62 | 0.63 | 180.5 / −147.1 | 0.90 | 460.6 | 6 |
| ss_cold | 139.0 | 133.9 | 1.88 (102 to 103) | 0.81 (102 to 103) | 1.07 | 0.63 | 118.0 / −111.4 | 0.87 | 413.6 | 2 |
| ff_cold | 135.0 | 135.4 | 2.26 (0 to 1) | 1.43 (−108 to −107) | 1.07 | −0.37 | 121.7 / −121.4 | 0.99 | 409.1 | 1 |

All four rows hold at the four corners. The narrowest margin is the step error at ss_hot, 0.11 mV inside its row. There the steps grow from about 1.5 mV near code 40 to 2 to 3 mV above code 100 as the slicer expands, and on the negative side a few single steps near the top still scatter by about a millivolt (3.50 mV from −118 to −117 against 2.98 and 2.41 mV either side). At the other corners the largest step is the first, and the transfer bows down gently. One step at ff_cold runs backwards (−0.37 mV from −108 to −107): code −108 fell back to the decision search, whose threshold sits about a millivolt off the quick search's there, as the steps of 0.62 and 0.47 mV either side show. The quick roots near the top of the ff_cold negative side came from the split at 40 ps, where its own offset is largest. The carries stay smallest: at tt the step into 64 is 0.95 mV against about 1.05 mV either side.

The slicer is not symmetric at ss_hot. The same code pulls 223 mV of threshold from xn and 187 mV from xp, and code 0 already sits at 3.5 mV.

The range falls short of what we aimed for, at every corner except ss_hot. With the data levels measured in lane runs (slicer E's threshold at the adapted code) it reaches:

| Corner | Data level | 1.2 × data level | Range (smaller side) | Code for the data level |
|---|---|---|---|---|
| tt | about 145 | 174 | 142.5 | about 127 |
| ss_hot | 112.7 | 135 | 187.4 | about 68 |
| ss_cold | about 165 | 198 | 133.9 | beyond 127 |
| ff_cold | 139.4 | 167 | 135.0 | beyond 127 |

So the LMS loop will clip slicer E at tt, ss_cold and ff_cold, as it did with the 7-bit DAC, and only ss_hot keeps the 15 % headroom. A larger unit raises every corner together, and ss_hot cannot take it (`doc/failures/margin_dac-switch-headroom.md`). Getting the range the lane wants needs a unit that falls from ss_cold to ss_hot by about a third more than the NMOS strength does (`doc/failures/margin_dac-reference-temperature.md`), which is open.

Before this change the DAC had 2 uA units with 170 Ω degeneration and 6.6 uA bleeds, and gave 283.0 / 275.9 mV at tt with step_max 3.78 mV, ss_cold failing both step rows and ss_hot unfinished with steps of 5 to 12 mV (`signoff sim signoff/rx_lane.toml margin_dac --corner CORNER`, schematic, 2026-12-21). The older 7-bit DAC with junction geometry gave 133.2 and 132.1 mV of range at tt.

The doubled-wire corners were not run, since no margin row asks for them.

## Fault

`tests/faults/fault_margin_dac.patch` (the fault fault_margin_dac) enters the xn-side unit of bit 5 (N41) as 23 fins instead of 32, a slip in one device size. Every positive code with bit 5 set loses 9 of that bit's 32 units. We applied it with `git apply` to a copy of the project, netlisted again with `make netlists` and ran `.venv/bin/python -m benches.margin_dac --corner CORNER` there with the bench of `doc/failures/margin_dac-fault-unresolved-ss-hot.md` (schematic, 2026-12-21):

| Figure | tt | ss_hot | Limit |
|---|---|---|---|
| range_pos_mv | 135.11 | 204.15 | ≥ 80 |
| range_neg_mv | 143.61 | 188.12 | ≥ 80 |
| step_max_mv | 11.75 (63 to 64) | 14.50 (63 to 64) | ≤ 5 |
| step_error_mv | 12.91 (31 to 32) | 15.35 (95 to 96) | ≤ 2 |
| CPU s | 500.9 | 1024.2 (17 minutes of wall time) | |

At ss_hot the steps from 31 to 32 and from 95 to 96 run backwards (−13.17 and −13.81 mV), and the step from 63 to 64, where bit 5 switches off, is 14.50 mV. At tt the same steps are −11.81, −8.81 and 11.75 mV. Both step rows catch the slip at both corners, while the negative codes keep their steps (1.49 mV into −32 and 1.25 mV into −64 at ss_hot, 1.21 and 0.92 mV at tt). The search falls back to the decision search at the faulty steps and around them, which is why the runs take longer than on the real netlist. The faulted search takes up to 28 minutes at ss_hot, longer than the whole of CI may take, so this fault runs only in `signoff run --release` (`release = true` in signoff/rx_lane.toml). In CI the circuit fault is fault_circuit, a slip in the CTLE that the ctle_ac bench catches in seconds (doc/datasheet.md, Faults).

Before the search change, codes 122 to 127 found no threshold at ss_hot, so the bench exited with `margin_dac: no threshold at code 122` after about 23 minutes. The cause and the change are in `doc/failures/margin_dac-fault-unresolved-ss-hot.md`.
