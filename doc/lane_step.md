# Lane transient step

The lane bench runs its transient at a 2 or 3 ps maximum step where that step is shown against 1 ps on the same lane, and at 1 ps everywhere else. `make -j12 lane-step` runs the whole lane bench (characterisation, training on the model and the transistor lane) twice at each corner, once with `--max-step-ps 1` and once with the coarse step (`STEP_COARSE_PS`, 3 ps unless given), and `benches/step_check.py` compares the two runs: every I and Q summer sample at its own slicer clock crossing, matched by the bit it belongs to, and every bit of every word, data and err alike. The step is shown when the samples agree within 3 mV and every bit is equal. `benches/lane_step.toml` gives the step of each corner and the form of its transmitter and clock sources (section B sources below), and `benches/lane.py` reads it.

The transient logs its own counts (`rusage all`), so `lane.log` gives the time points, rejected points and Newton iterations of every run. These don't depend on the machine's load, while the CPU times below do.

The comparison is not part of CI. It must be run again after a change to the lane's circuits.

## Results

`make -j12 lane-step` on 2026-12-20, schematic, at the commit that added this page, before the summer change below. Both runs of a corner trained to the same codes and sampling phase. Twelve runs shared eight cores, so the CPU times are inflated against a run alone.

| Corner | largest summer sample difference (mV) | bits differing of 224 | lane CPU s, 1 ps / 2 ps | step used |
|---|---|---|---|---|
| tt | 4.04 | 0 | 1571 / 960 | 1 ps |
| ss_hot | 2.11 | 0 | 1545 / 973 | 2 ps |
| ss_cold | 2.58 | 0 | 1587 / 1010 | 2 ps |
| ff_cold | 5.48 | 0 | 1582 / 960 | 1 ps |
| ss_hot, doubled wires | 1.45 | 0 | 1464 / 895 | 2 ps |
| ss_cold, doubled wires | 2.31 | 0 | 1530 / 924 | 2 ps |

At tt and ff_cold the samples moved by more than 3 mV, so those corners keep 1 ps. The 2 ps runs took 0.61 to 0.64 of the CPU time of the 1 ps runs.

After the summer change of doc/failures/ctle_summer-boost-from-dc-cut.md, the four corners that run at 2 ps were compared again with `make -j4 build/step/ss_hot.txt build/step/ss_cold.txt build/step/ss_hot_wire2x.txt build/step/ss_cold_wire2x.txt` on 2026-12-20 (schematic). Both runs of each corner trained to the same codes. tt and ff_cold keep 1 ps and were not run again.

| Corner | largest summer sample difference (mV) | bits differing of 224 | lane CPU s, 1 ps / 2 ps |
|---|---|---|---|
| ss_hot | 2.18 | 0 | 1251 / 828 |
| ss_cold | 2.57 | 0 | 1271 / 832 |
| ss_hot, doubled wires | 1.27 | 0 | 1389 / 743 |
| ss_cold, doubled wires | 0.87 | 0 | 1417 / 757 |

The circuits changed on 2026-12-21 (junction geometry on every device, the SR latch of sa_slicer, clk_div8's decode and load flops, the 8-bit margin DAC). `make -j2 lane-step` ran again on 2026-12-21 from 08:10 to 10:04 UTC at commit 803c0a5, whose leaves and levels are those of this page's commit (schematic), and compared all six cases. Both runs of every case trained to the same codes and sampling phase. The machine was shared with other runs, so the CPU times are those of a loaded machine.

| Corner | largest summer sample difference (mV) | bits differing of 224 | lane CPU s, 1 ps / 2 ps | trained codes (pole, mix, tap, margin) |
|---|---|---|---|---|
| tt | 1.43 | 0 | 1080 / 673 | 0, 3, 17, 73 |
| ss_hot | 0.42 | 0 | 1093 / 673 | 0, 3, 13, 57 |
| ss_cold | 0.38 | 0 | 1166 / 760 | 1, 4, 15, 90 |
| ff_cold | 0.78 | 0 | 1279 / 830 | 0, 3, 18, 68 |
| ss_hot, doubled wires | 0.42 | 0 | 1151 / 775 | 0, 3, 14, 57 |
| ss_cold, doubled wires | 0.45 | 0 | 1116 / 696 | 1, 4, 15, 90 |

The 2 ps step is shown at every corner and wire load now. With junction capacitance the nodes that moved by 4 to 5.5 mV at tt and ff_cold are slower and smoother, and they moved by 1.4 and 0.8 mV. `benches/lane_step.toml` lists all six cases at 2 ps, and the lane bench no longer runs at 1 ps anywhere in sign-off. The 2 ps runs took 0.60 to 0.67 of the CPU time of the 1 ps runs.

## 3 ps, on the 208 UI lane

The lane now runs 208 UI instead of 224 (144 bits compared at tt, and the CTLE input's offset fit still spans a whole PRBS7 period) and solves its transient with KLU, which gave samples within 0.0002 mV of the default solver at tt. `make -j6 lane-step` with a coarse step of 3 ps ran from 15:21 to 16:17 UTC on 2026-12-21 at the commit that set the steps below (schematic, the leaves and levels of the CI run of 32ff5f4). Both runs of every case trained to the same codes. The machine ran other simulations at the same time, so the CPU times are those of a loaded machine.

| Corner | largest summer sample difference (mV) | bits differing of 208 | lane CPU s, 1 ps / 3 ps | eye height (mV), 1 ps / 3 ps | slicer clock rise (ps), 1 ps / 3 ps | step used |
|---|---|---|---|---|---|---|
| tt | 2.08 | 0 | 1340 / 683 | 193.1 / 189.5 | 9.98 / 10.42 | 3 ps |
| ss_hot | 1.48 | 0 | 1338 / 686 | 145.3 / 144.4 | 13.65 / 14.02 | 3 ps |
| ss_cold | 1.21 | 0 | 1378 / 679 | 209.7 / 208.0 | 10.99 / 11.37 | 3 ps |
| ff_cold | 4.20 | 0 | 1393 / 682 | 183.7 / 178.3 | 8.20 / 8.60 | 2 ps |
| ss_hot, doubled wires | 1.28 | 0 | 1345 / 712 | 135.7 / 134.1 | 13.97 / 14.41 | 3 ps |
| ss_cold, doubled wires | 1.33 | 0 | 1334 / 653 | 208.7 / 206.4 | 11.25 / 11.55 | 3 ps |

At ff_cold the samples moved by 4.2 mV, so that corner keeps 2 ps, which the run above showed at 0.78 mV. The 3 ps runs took about half the CPU time of the 1 ps runs. The coarser step reads the eye 0.8 to 5.3 mV lower and the clock's rise 0.3 to 0.4 ps slower, since the edge is interpolated between fewer points, so both figures err towards their limits. An earlier try of the same runs at 200 UI stopped in the measurement after the transient, because the CTLE input's offset fit found 126 samples, fewer than one PRBS7 period. Their comparisons at tt, ss_hot and ss_cold, made from the finished transients, gave the same largest sample differences as the table.

## B sources

A PWL V source sets a breakpoint at each of its corners, and after every breakpoint ngspice restarts at a tenth of the last step with backward Euler. The transmitters' four legs and the two clock legs have about 820 corner times in a 208 UI run. At tt and 3 ps the lane took 7969 time points, where the 3 ps limit alone gives 5547, at 3.67 Newton iterations a point and none rejected, and device loading took 282 of the 307 s of transient analysis. About 2400 of those points, three in ten, came from the breakpoints.

A B source written as `v = pwl(time, t1, v1, t2, v2, ...)` with the same corners gives the same piecewise-linear waveform and sets no breakpoint. With it the transient runs at the maximum step from start to end (5556 time points at 3 ps at every corner, 4.0 to 4.2 iterations a point). `tests/test_lane_deck.py` checks that both forms carry the same corners, and in ngspice that the B source passes through them. The seed operating point keeps the V sources, because with B sources it left the deserialisers' registers in other start-up states (doc/failures/lane-seed-stimulus-form.md). The bench runs on B sources only in the cases that `[stimulus]` of `benches/lane_step.toml` lists, and `--stimulus pwl` or `--stimulus behavioural` overrides the table.

### How the forms were compared

All runs are schematic, made on 2026-12-21 from 22:44 UTC to 00:09 UTC on 2026-12-22 with the leaves and levels of 43f39e7 and the lane bench of c986236. For each case, characterisation, training and the E threshold ran once, through the same calls that `benches/lane.py` makes (`training.trained`, `lane.sampling_phase`, `training.threshold_mv`), from a script under build/. From those codes, that sampling phase and that aggressor skew, the seed and bias operating points and the transient then ran once with each source form, by `lane.build_deck` and `lane.run_ngspice`, and `benches/step_check.py` compared them. The V-source decks are the bench's own (the same text as the deck that `python -m benches.lane --corner tt` wrote at 43f39e7). At tt the run with V sources is that whole bench run. The figures were taken by `benches/measure.py` and `benches/agreement.py`, as the bench takes them.

Two lane runs went side by side while the machine carried other simulations (load average 7 to 9 on 8 cores), so the CPU times are those of a loaded machine. The CPU figure is ngspice's for the seed operating point, the bias operating point and the transient together (the seed took 6 to 17 s of it, the bias operating point under 0.1 s).

### Against the V sources, at each case's own step

Each pair gives the V sources first and the B sources second. The err bits differing are counted over every word, including those that the err check leaves out inside its 10 mV guard band.

| Case | step (ps) | largest summer sample difference (mV) | data bits differing | err bits differing | eye height (mV) | ck_rise_ps | ctle_in_cm_error_mv | energy (pJ/bit) | model_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 1.30 | 0 of 208 | 0 of 104 | 189.5 / 190.3 | 10.42 / 10.60 | -2.54 / -2.56 | 0.2007 / 0.2007 | 9.87 / 9.40 |
| ss_hot | 3 | 0.96 | 0 of 208 | 0 of 104 | 144.4 / 143.0 | 14.02 / 14.07 | -2.80 / -2.82 | 0.1721 / 0.1721 | 7.69 / 8.81 |
| ss_cold | 3 | 1.49 | 0 of 208 | 0 of 104 | 208.0 / 207.2 | 11.37 / 11.55 | -2.39 / -2.41 | 0.1739 / 0.1739 | 13.35 / 13.80 |
| ff_cold | 2 | 2.13 | 0 of 192 | 1 (inside the guard band) of 96 | 184.1 / 180.7 | 8.38 / 8.37 | -2.25 / -2.27 | 0.2271 / 0.2271 | 5.89 / 7.82 |
| ss_hot, doubled wires | 3 | 0.80 | 0 of 208 | 1 (inside the guard band) of 104 | 134.1 / 135.0 | 14.41 / 14.37 | -1.08 / -1.08 | 0.1766 / 0.1766 | 14.01 / 13.29 |
| ss_cold, doubled wires | 3 | 1.30 | 0 of 208 | 0 of 104 | 206.4 / 206.8 | 11.55 / 11.78 | -2.41 / -2.42 | 0.1775 / 0.1775 | 13.40 / 13.16 |

| Case | time points | Newton iterations | iterations a point | rejected points | ngspice CPU s |
|---|---|---|---|---|---|
| tt | 7969 / 5556 | 29254 / 22647 | 3.67 / 4.08 | 0 / 0 | 276 / 215 |
| ss_hot | 8037 / 5556 | 29188 / 22335 | 3.63 / 4.02 | 0 / 0 | 271 / 199 |
| ss_cold | 7677 / 5556 | 28388 / 22496 | 3.70 / 4.05 | 0 / 0 | 262 / 220 |
| ff_cold | 10555 / 8329 | 37749 / 31977 | 3.58 / 3.84 | 0 / 0 | 334 / 283 |
| ss_hot, doubled wires | 8244 / 5556 | 29116 / 21837 | 3.53 / 3.93 | 0 / 0 | 245 / 188 |
| ss_cold, doubled wires | 7531 / 5556 | 27916 / 22601 | 3.71 / 4.07 | 0 / 0 | 293 / 249 |

### Against 1 ps

The tightest corners, tt and ff_cold, and the three cases that now run on B sources were also run at 1 ps with the V sources, from the same training. Each row compares one run with the 1 ps run of its case.

| Case | run | largest summer sample difference (mV) | data bits differing | err bits differing | eye height (mV) | ck_rise_ps | model_error_pct | time points | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 ps, V sources | reference | |  | 193.1 | 9.98 | 7.79 | 18761 | 507 |
| tt | 3 ps, V sources | 2.08 | 0 of 208 | 0 of 104 | 189.5 | 10.42 | 9.87 | 7969 | 276 |
| tt | 3 ps, B sources | 3.02 | 0 of 208 | 0 of 104 | 190.3 | 10.60 | 9.40 | 5556 | 215 |
| ff_cold | 1 ps, V sources | reference | |  | 183.7 | 8.20 | 6.10 | 18760 | 550 |
| ff_cold | 2 ps, V sources | 0.78 | 0 of 192 | 0 of 96 | 184.1 | 8.38 | 5.89 | 10555 | 334 |
| ff_cold | 2 ps, B sources | 1.66 | 0 of 192 | 1 of 96 | 180.7 | 8.37 | 7.82 | 8329 | 283 |
| ff_cold | 3 ps, B sources | 4.15 | 0 of 192 | 0 of 96 | 181.2 | 8.93 | 7.65 | 5556 | 224 |
| ss_hot | 1 ps, V sources | reference | |  | 145.3 | 13.65 | 7.10 | 18761 | 507 |
| ss_hot | 3 ps, V sources | 1.48 | 0 of 208 | 0 of 104 | 144.4 | 14.02 | 7.69 | 8037 | 271 |
| ss_hot | 3 ps, B sources | 1.57 | 0 of 208 | 0 of 104 | 143.0 | 14.07 | 8.81 | 5556 | 199 |
| ss_cold | 1 ps, V sources | reference | |  | 209.7 | 10.99 | 12.44 | 18760 | 538 |
| ss_cold | 3 ps, V sources | 1.21 | 0 of 208 | 0 of 104 | 208.0 | 11.37 | 13.35 | 7677 | 262 |
| ss_cold | 3 ps, B sources | 1.63 | 0 of 208 | 0 of 104 | 207.2 | 11.55 | 13.80 | 5556 | 220 |
| ss_cold, doubled wires | 1 ps, V sources | reference | |  | 208.7 | 11.25 | 12.18 | 18760 | 518 |
| ss_cold, doubled wires | 3 ps, V sources | 1.32 | 0 of 208 | 0 of 104 | 206.4 | 11.55 | 13.40 | 7531 | 293 |
| ss_cold, doubled wires | 3 ps, B sources | 1.56 | 0 of 208 | 0 of 104 | 206.8 | 11.78 | 13.16 | 5556 | 249 |

### What the table sets

At ss_hot, ss_cold and ss_cold with doubled wires the B sources kept every data and err bit and the samples within 1.49 mV of the V sources, and within 1.57, 1.63 and 1.56 mV of 1 ps with every bit equal, where the V sources gave 1.48, 1.21 and 1.32 mV (the first two as in the run of 2026-12-21 above, the third 0.01 mV from it). They save 26 to 31 % of the time points and 15 to 27 % of the ngspice CPU time. The whole bench with that table, `python -m benches.lane --corner ss_hot` at d655fb6, ran on B sources and printed the B-source figures of the ss_hot rows above to every digit, with the same 5556 time points and 22335 iterations (192.8 CPU s of ngspice).

At ff_cold (2 ps) and at ss_hot with doubled wires (3 ps) the B sources kept every data bit and the samples within 1.66 mV of 1 ps (ff_cold) and 0.80 mV of the V sources (ss_hot with doubled wires, whose V sources were 1.28 mV from 1 ps in the run of 2026-12-21 above, so the B sources lie within 2.1 mV of 1 ps; the B-source run itself was not compared with a 1 ps run there). Each flipped one err bit, and in both cases its I sample lies inside the err check's 10 mV guard band around slicer E's threshold (0.5 mV and 7.2 mV from it, doc/failures/lane-b-sources-not-shown.md). There E decides on its clock's timing and the latch's state rather than on the I sample, which is why `err_errors` leaves such bits out, and the comparison does the same: `benches/step_check.py` shows a step when the samples agree within 3 mV, every data bit is equal and every err bit outside the guard band is equal, and it prints the flips inside the band. So these two cases run on B sources as well, and `benches/lane_step.toml` lists five cases under `[stimulus]`.

tt keeps the V sources, since its B sources moved the worst sample by 3.02 mV against 1 ps. With B sources, 3 ps at ff_cold moved the samples by 4.15 mV against 1 ps, so ff_cold stays at 2 ps.

In the three cases first shown on B sources, they read the eye 1.5 mV lower to 0.4 mV higher than the V sources, the slicer clock's rise 0.05 to 0.23 ps slower, model_error_pct 0.2 points lower to 1.1 points higher, ctle_in_cm_error_mv within 0.02 mV and the energy within 0.0001 pJ/bit. The rise is slower because its edge is interpolated between fewer points, so it errs towards its 15 ps limit (14.07 ps at ss_hot). At ff_cold the B sources read the eye 3.4 mV lower (180.7 against 184.1 mV) and model_error_pct 1.9 points higher, and at ss_hot with doubled wires the eye 0.9 mV higher and model_error_pct 0.7 points lower. tt runs exactly as before.
