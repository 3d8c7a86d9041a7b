# Slicer offset after trim

The lane calibrates each slicer with its input shorted. offset_cal searches the slicer's trim code on the ones-count of its decisions, and the slicer then runs at that code. `benches/slicer_mc.py` checks what that leaves. It draws mismatch on every device of slicer I and its trim DAC, finds the trim by the controller's own rule and measures the threshold at the code found. The signed-off figure is `offset_after_trim_mv`, the worst magnitude over 40 fixed seeds, which must stay at or below 10 mV at tt, ss_hot, ss_cold and ff_cold.

## Testbench

The circuit is the slicer I case of `benches/blocks/sa_slicer_threshold.sp`: sa_slicer with its slicer_trim on xp and xn, the summer output modelled as vdd − 0.15 V through 230 Ω a side, the tap pair and deserialiser loads of 3 fF on q and 2 fF on qb, vbn from an ideal 20 µA into a 4-fin diode, and the clock through a two-stage buffer from a 15 ps source edge. The clock's first edge is moved from 92.5 ps to 10 ps to shorten each run.

Each seed copies both leaves as `sa_slicer_mismatch` and `slicer_trim_mismatch` with a `delvtrand` on every device, drawn from numpy's `default_rng(seed)` with σ = 20 mV/√nfin in the order of the netlist (`write_mismatch` in `benches/blocks/slicer_threshold.py`). The seeds are 1 to 40. Under signoff the leaves are copied from `$SIGNOFF_NETLIST`, otherwise from build/xschem.

## Method

A decision is one transient at a fixed input level and trim code. It starts from the operating point and reads q − qb on the second clock cycle, 80 ps after the edge, or after the clock has fallen if the latch has not yet resolved. The first cycle after the operating point reads 0.25 to 0.3 mV away from the later ones, while the second agrees with the later ones (up to the 14th) within 0.08 mV (a trial on seed 1 at tt, codes 0 and −2, bisecting on each cycle's decision in runs of up to 15 cycles). In a noiseless simulation every count of 64 is all ones or all zeros, so one decision stands for a count.

The search follows rtl/offset_cal.sv: the sign from the decision at code 0, then the five magnitude bits from the top, then a last count at the final code. A saturated code (magnitude 31) whose last count is still on the far side is counted as cal_fail. The offset before trim is the threshold at code 0 and the offset after trim is the threshold at the final code, both by bisection on the input to a bracket of 0.1 mV. The bench prints:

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

The signoff run of 2026-12-20 gave the same figures at the four corners. The doubled-wire corners were not run (the row has none). The crossed corners ran with 10 seeds (doc/crossed_corners.md).
