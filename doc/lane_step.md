# Lane transient step

The lane bench runs its transient at a 2 or 3 ps maximum step where that step is shown against 1 ps on the same lane, and at 1 ps everywhere else. `make -j12 lane-step` runs the whole lane bench (characterisation, training on the model and the transistor lane) twice at each corner, once with `--max-step-ps 1` and once with the coarse step (`STEP_COARSE_PS`, 3 ps unless given), and `benches/step_check.py` compares the two runs: every I and Q summer sample at its own slicer clock crossing, matched by the bit it belongs to, and every bit of every word. The step is shown when the samples agree within 3 mV and every bit is equal. `benches/lane_step.toml` gives the step of each corner, and `benches/lane.py` reads it.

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
