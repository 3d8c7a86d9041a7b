# Slicer offset after trim

The lane calibrates each slicer with its input shorted. offset_cal searches the slicer's trim code on the ones-count of its decisions, and the slicer then runs at that code. `benches/slicer_mc.py` checks what that leaves. It draws mismatch on every device of slicer I and its trim DAC, finds the trim by the controller's own rule and measures the threshold at the code found. The signed-off figure is `offset_after_trim_mv`, the worst magnitude over 40 fixed seeds, which must stay at or below 10 mV at tt, ss_hot, ss_cold and ff_cold.

## Testbench

The circuit is the slicer I case of `benches/blocks/sa_slicer_threshold.sp`: sa_slicer with its slicer_trim on xp and xn, the summer output modelled as vdd − 0.15 V through 230 Ω a side, the tap pair and deserialiser loads of 3 fF on q and 2 fF on qb, vbn from an ideal 20 µA into a 4-fin diode, and the clock through a two-stage buffer from a 15 ps source edge. The clock's first edge is moved from 92.5 ps to 10 ps to shorten each run.

Each seed copies both leaves as `sa_slicer_mismatch` and `slicer_trim_mismatch` with a `delvtrand` on every device, drawn from numpy's `default_rng(seed)` with σ = 20 mV/√nfin in the order of the netlist (`write_mismatch` in `benches/blocks/slicer_threshold.py`). The seeds are 1 to 40. Under signoff the leaves are copied from `$SIGNOFF_NETLIST`, otherwise from build/xschem.

## Method

A decision is one transient at a fixed input level and trim code. It starts from the operating point and reads q − qb on the second clock cycle, 80 ps after the edge, or after the clock has fallen if the latch has not yet resolved. The transient is set up to run to the late read, with a stop condition just after the first read, and it is resumed only when the late read is needed (Late reads, below). The first cycle after the operating point reads 0.25 to 0.3 mV away from the later ones, while the second agrees with the later ones (up to the 14th) within 0.08 mV (a trial on seed 1 at tt, codes 0 and −2, bisecting on each cycle's decision in runs of up to 15 cycles). In a noiseless simulation every count of 64 is all ones or all zeros, so one decision stands for a count.

The search follows rtl/offset_cal.sv: the sign from the decision at code 0, then the five magnitude bits from the top, then a last count at the final code. A saturated code (magnitude 31) whose last count is still on the far side is counted as cal_fail. The offset before trim is the threshold at code 0 and the offset after trim is the threshold at the final code, both by a search on the input to a bracket of 0.1 mV (Threshold search, below). The bench prints:

| Figure | Meaning |
|---|---|
| offset_after_trim_mv | worst magnitude of the threshold at the code found, over the seeds |
| offset_after_worst_seed | the seed that gives it |
| offset_before_trim_mv | worst magnitude of the threshold at code 0 |
| offset_before_sigma_mv | standard deviation of the threshold at code 0 |
| trim_lsb_mv | mean over the seeds with a nonzero code of (after − before) / code |
| seeds | seeds run |
| saturated_seeds, cal_fail_seeds | seeds that ended on magnitude 31, and those of them still unbalanced |
| cpu_s | CPU time of the run, ngspice included |

The per-seed results go to `seeds.csv` in the run folder. All decisions of a corner run in one ngspice session (libngspice in the bench's own process), which alters the input sources between transients. Each trim code has its own deck with node sets from an operating point at that code, because the DAC references otherwise need gmin stepping on every transient. Transients use a 2 ps step.

Outside signoff the bench runs as `.venv/bin/python -m benches.slicer_mc --corner NAME`, with `--seeds N` for seeds 1 to N and `--run-dir` for the run folder (build/runs/slicer_mc-NAME by default). `make slicer_mc_bench` runs the four corners into build/blocks/slicer_mc-CORNER.txt, and `make slicer_mc-test` runs the tests.

## Threshold search

A decision was one transient of 252 ps at a 2 ps step, about 150 time points and 0.45 to 0.5 s of CPU at tt, and the decisions are almost the whole cost of the bench. The operating points for the node sets add about 0.6 s for each trim code, the first time any seed of the corner reaches it. A seed takes 6 decisions for the trim search and 4 to 11 for each threshold, and before the change below a corner took 694 to 718 transients over its 40 seeds, 13 of them late reads over the four corners.

Every level tried lies on a 0.1 mV grid from 0 V. The bracket left at the end is therefore the grid cell where the decision changes, whatever levels were tried on the way, and the search only needs levels that shrink the bracket quickly. Once both ends of the bracket are decided, the bench tries the grid level nearest to where the two regenerations put the threshold instead of the middle. The StrongARM's output difference (xdut.outp − xdut.outn) grows as exp(t/τ) once it regenerates, so the time it takes to reach 0.3 V grows with the log of the input's distance from the threshold. Two levels on either side of the threshold are then at distances in the ratio exp((t_far − t_near)/τ), with 1/τ the mean growth rate of the two waveforms between 0.05 and 0.3 V. On seed 3 (levels 0.05 to 20 mV either side of the threshold) the estimate fell within a median of 5 % of the bracket from the threshold at tt and 13 % at ss_hot. After two tries in a row that do not halve the bracket, the middle is tried once. An estimate only chooses levels, so the thresholds stay those of bisection wherever the decision changes once along the input, which bisection assumes as well. A level whose StrongARM difference has not reached 0.3 V by the read is taken as next to the threshold, and the search tries the grid level beside it. At ss_hot, on seed 3 at code −19, that was the case for levels within 0.15 mV of the threshold.

Two cheaper decisions were looked at and not taken. Reading the deciding cycle earlier saves little, because the StrongARM difference reaches 0.5 V only 45 to 70 ps after the deciding edge at tt (seed 3, 0.05 to 20 mV from the threshold), against the read at 80 ps. Deciding on the first cycle, or shortening it, would save up to half of each run (a transient to the first read takes 0.24 s against 0.52 s), but the first cycle reads 0.25 to 0.3 mV away from the later ones, several grid cells, so it would move the thresholds. Neither was run on the 40 seeds.

The bench before and after this search was run as `.venv/bin/python -m benches.slicer_mc --corner CORNER` on 2026-12-21 (schematic, 40 seeds, the bench before it as of commit a87b278). At every corner every seed kept its trim code and both thresholds, so every printed figure is the same. The transients include the late reads, 13 before and 12 after over the four corners. CPU is user time on a machine shared with other runs (load average 5 to 13 on 8 cores), which moved it by up to 30 % between runs of the same work, so the transients are the better measure of the saving. Run side by side at tt, the two took 366 and 285 CPU s (the second before the rule for unresolved levels, which took the same 537 transients there).

| Corner | offset_after_trim_mv (worst seed) | offset_before_trim_mv | trim codes | transients, before / after | CPU s, before / after |
|---|---|---|---|---|---|
| tt | 4.15 (26) | 29.85 | −20 to 4 | 710 / 537 | 296 / 191 |
| ss_hot | 3.95 (26) | 30.55 | −19 to 4 | 706 / 656 | 283 / 285 |
| ss_cold | 3.15 (8) | 28.25 | −24 to 4 | 718 / 615 | 383 / 284 |
| ff_cold | 5.25 (33) | 30.75 | −19 to 4 | 694 / 519 | 295 / 189 |

`signoff sim signoff/rx_lane.toml slicer_mc --corner tt`, with the leaves from signoff's netlist, gave the same seeds.csv in 537 transients and 246 CPU s. The saving is smallest at ss_hot, where the StrongARM regenerates more slowly. On seed 3 there the estimate was poorer (above). ss_cold was not looked into.

## Late reads

Up to the first read, a transient set up for the late read takes the same time points as one that ends 2 ps after the first read, because both start with the same step, both are limited to 2 ps, and the last breakpoint before the read is the clock's falling edge at the read itself. So every decision runs `stop when time > 250p` and then `tran 2p 299.5p`, reads q − qb and the StrongARM's regeneration from the stopped run, and either drops it or removes the stop and resumes it for the late read. The stopped run ends at 250.2 ps instead of 252 ps (149 time points instead of 152), and a late read no longer costs a second transient. The resumed part is not exactly the run it replaces, because the steps after the stop differ a little, but in a trial on one decision of seed 40 at tt it read the same q to seven digits, with the StrongARM outputs within 0.12 µV. A run that does not stop where asked, or stops for any other reason, fails the bench.

The bench before and after this change was run as `.venv/bin/python -m benches.slicer_mc --corner CORNER` on 2026-12-21 (schematic, 40 seeds, before as of commit 43f39e7 and after as of 5ea4a2e), one corner at a time beside other work. At every corner every seed kept its trim code and both thresholds to the last printed digit, so every figure is the same. Transients here count a late read as a transient before the change and as part of its run after it. CPU is the user and system time of the bench's process, libngspice included, on a machine with a load average of 7 to 10 on 8 cores.

| Corner | offset_after_trim_mv (worst seed) | offset_before_trim_mv | late reads | transients, before / after | time points, before / after | CPU s, before / after |
|---|---|---|---|---|---|---|
| tt | 4.15 (26) | 29.85 | 3 | 537 / 534 | 81702 / 79653 | 141 / 135 |
| ss_hot | 3.95 (26) | 30.55 | 2 | 657 / 655 | 99916 / 97653 | 153 / 135 |
| ss_cold | 3.15 (8) | 28.25 | 14 | 622 / 608 | 94908 / 90998 | 150 / 145 |
| ff_cold | 5.25 (33) | 30.75 | 0 | 519 / 519 | 78888 / 77331 | 117 / 116 |

Run side by side at tt, the two took 128.5 and 126.4 CPU s, so the change saves about 2 % at tt and more where late reads are common (ss_cold). `signoff sim signoff/rx_lane.toml slicer_mc --corner tt` at 5ea4a2e, with the leaves from signoff's netlist, gave the same seeds.csv in 123 CPU s.

The transients take about 90 % of the CPU time (102 of 116 s at ff_cold), the operating points for the node sets about 6 s and the deck loads about 4.5 s. A transient spends most of its time evaluating the devices, so the CPU time follows the time points. Changes that move the time points of a decision, even in the first cycle only, move some thresholds by a grid cell, and a seed whose threshold at its final code lies within a cell of zero then changes its code (doc/failures/slicer_mc-breakpoint-free-clock.md, seed 10 at ss_hot). Node sets solved from a neighbouring code do the same (doc/failures/slicer_mc-node-sets-from-a-neighbour.md). So the bench only takes changes that leave every decision the same. Extrapolating the threshold from one side was one such change, and it saved nothing (doc/failures/slicer_mc-one-sided-extrapolation.md). A steeper regeneration rule in the estimate took more decisions (doc/failures/slicer_mc-estimate-slope.md).

## Results

Schematic (the leaves' xschem netlists), `make slicer_mc_bench`, that is `.venv/bin/python -m benches.slicer_mc --corner CORNER`, run on 2026-12-20 with 40 seeds:

| Corner | offset after trim, worst (mV) | worst seed | offset before trim, worst (mV) | σ before trim (mV) | trim step, mean (mV) | seeds on magnitude 31 | cal_fail | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.05 | 1 | 35.05 | 10.69 | 3.37 | 0 | 0 | 286 |
| ss_hot | 4.35 | 1 | 34.95 | 10.55 | 3.11 | 0 | 0 | 308 |
| ss_cold | 4.15 | 1 | 32.25 | 10.15 | 2.82 | 0 | 0 | 335 |
| ff_cold | 5.35 | 1 | 35.75 | 10.86 | 3.70 | 0 | 0 | 304 |

The row holds at every corner with about 5 mV to spare. The spread before trim, 10.1 to 10.9 mV, is within the 15 mV that the slicer's input pair was sized for. The codes found run from −24 to +6, far from saturation, and 12 to 14 seeds a corner keep code 0. The CPU times were taken with the machine fully loaded (load average about 8 on 8 cores) and vary by about 10 % from run to run. Running `--seeds 3` under a signoff-like environment (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, leaves from that netlist) gave the same figures for seeds 1 to 3 as the tt run.

## Notes

The search leaves up to one whole step, not half a step. It stops on the last code before the threshold crosses zero, on whichever side the offset lies, so the residual always keeps the sign of the offset before trim (every seed at every corner does). Seed 1 at tt is the example. Its threshold is +5.05 mV at code 0 and already below zero at code −1, so the search keeps code 0.

Mismatch spreads the trim step a good deal, because the DAC's reference and units are single-fin devices. Over the seeds that trimmed, the mean step (after − before) / code ran from 1.3 to 5.4 mV across the corners (seeds.csv of each run). The largest residuals come from seeds whose first step is large, such as seed 1 above, whose step from code 0 to −1 is larger than its whole offset of 4.2 to 5.4 mV at every corner.

The 2 ps step was checked against 1 ps on seeds 1 to 8 at tt (`--seeds 8 --step-ps 1`, 101 CPU s). The thresholds before trim moved by −0.25 to +0.18 mV and those after trim by 0 to +0.53 mV. Seed 3 ended on code −22 instead of −21, with the same 0.15 mV after trim. The 1 ps run was made before the last change to the bracket guesses, which moves no threshold by more than the 0.1 mV bracket. The worst of the eight after trim went from 5.05 mV (seed 1) to 4.83 mV (seed 1), so we read the figure as good to about 0.5 mV.

Near a threshold the StrongARM can still be unresolved at the read while the SR latch holds the first cycle's decision, and q − qb then passes as resolved. On seed 3 at ss_hot, code −19 and 0.8 mV, the read 80 ps after the edge saw xdut.outp at 0.303 V, xdut.outn at 0.322 V and q − qb at +0.405 V, and q − qb was −0.685 V after the clock had fallen (a trial of that seed alone on 2026-12-21). The level was then taken with the first cycle's decision. The bench now reads the latch again after the clock has fallen whenever the StrongARM difference is below 0.3 V at the read, as well as when q − qb is. That seed's offset after trim went from 0.75 to 0.85 mV, and the worst seed and the row's figure stayed the same at all four corners (4.15 / 3.95 / 3.15 / 5.25 mV at tt / ss_hot / ss_cold / ff_cold, `make -j4 slicer_mc_bench`, schematic, 2026-12-21).

Node sets for a code come from the first seed that reaches it, and they can move a threshold by one bracket. Seed 3 run alone at tt gives 29.95 mV before trim, against 29.85 mV in the run of seeds 1 to 40. A run with `--seeds N` still gives the full run's figures for seeds 1 to N, because the seeds run in the same order.

The signoff run of 2026-12-20 gave the same figures at the four corners. The doubled-wire corners were not run (the row has none). The crossed corners ran with 10 seeds (doc/crossed_corners.md).
