# margin_dac bench: the circuit fault leaves the top codes unresolved at ss_hot

With `tests/faults/fault_circuit.patch` applied to a copy of the project (bit 5's xn-side unit at 23 fins instead of 32) and the 1.6 uA netlist, `.venv/bin/python -m benches.margin_dac --corner ss_hot` found no threshold at codes 122 to 127 and exited with `margin_dac: no threshold at code 122` after about 23 minutes (schematic, 2026-12-21). The same copy at tt completed and failed both step rows (step_error 12.91 mV, step_max 11.75 mV).

## Cause

The search, not the slicer. We ran the bench's search over codes 0 to 127 on the faulted copy at ss_hot with an `echo` after every cycle of the search (schematic, 2026-12-21). Three things added up.

1. The guess for a code moved the last step of the same kind by the change in the mean of the last four steps. A faulty carry (−13 mV from 31 to 32) dragged that mean for the next four codes, and through the difference between the mean then and now it threw the guesses of codes 33 to 38 off by 3 to 4 mV. The same happened after 63 to 64 and 95 to 96.
2. The quick search takes a root only within 1.5 mV of a cycle's level. When a cycle had no root within reach, or only a root from an early delay on the wrong side of its own decision, the next cycle went to the same level again. At code 32 the same cycle at 53.6 mV was repeated four times, 14 mV above the threshold. So every code whose guess was more than 1.5 mV off fell back to the decision search, 27 of codes 0 to 121 against 2 on the real netlist.
3. The decision search starts from a secant root of two cycles 0.2 mV apart, taken at the latest delay where both splits are below 0.15 V. Far from the threshold only an early delay qualifies, and its secant landed 18 to 25 mV off at codes 32, 65 and 68 and at −395 mV for code 122, whose threshold is about 196 mV. The bracket widens from 0.05 mV by doubling, so it needed 13 of its 24 decisions to climb back, and then halved towards 343 mV, because the slicer, primed at −415 mV, still decided 0 at 322 mV. Code 122 ran out of decisions. Its wild centre then became the guess for code 123, and so on to 127.

## Fix

Two changes to the search in `benches/margin_dac.py`. Neither touches what the real netlist's search does as long as its steps stay within the step rows.

- The guess uses the mean of the last four steps as before, unless one of them lies more than 5 mV from their median. Then it uses the median, so one faulty step no longer moves it. The real netlist's steps never lie that far apart (0.6 to 3.5 mV at ss_hot).
- In the decision search, a secant root more than 20 mV from its cycles counts as not linear, and that pair no longer updates the slopes. The coarse steps (1 mV, doubling while the decision holds) move the centre instead. From 20 mV the bracket needs about 18 of its 24 decisions.

The quick search still repeats a cycle that has no root within reach, so codes whose guess is more than 1.5 mV off still fall back to the decision search.

`tests/test_margin_dac_search.py` runs the quick and decision searches in ngspice against a model slicer with a known threshold, including one whose early splits saturate so that their secant lands about 340 mV off, and checks the median and the outlier test in every order.

## Runs

Schematic, 2026-12-21, one ngspice of ours at a time on a machine shared with other simulations (load average 5 to 12), so the CPU figures are high by an unknown share. "Before" is the bench of the CI run, "after" the bench with both changes. The faulted runs are `.venv/bin/python -m benches.margin_dac --corner CORNER` in the patched copy.

| Netlist, corner | Command | Bench | range_pos / range_neg (mV) | step_max (mV) | step_error (mV) | Decision search | CPU s | Wall |
|---|---|---|---|---|---|---|---|---|
| faulted, ss_hot | bench in the copy | before | no figure | no figure | no figure (code 122) | 27 of codes 0 to 121 | not printed | about 23 min (CI) |
| faulted, ss_hot | bench in the copy | after | 204.1 / 188.1 | 14.50 (63 to 64) | 15.35 (95 to 96) | 21 | 1024.2 | 17:07 |
| faulted, tt | bench in the copy | after | 135.1 / 143.6 | 11.75 (63 to 64) | 12.91 (31 to 32) | 8 | 500.9 | 8:22 |
| real, ss_hot | `.venv/bin/python -m benches.margin_dac --corner ss_hot` | before | 222.8 / 187.4 | 3.50 | 1.89 | 6 | 534.4 | 8:56 |
| real, ss_hot | `signoff sim signoff/rx_lane.toml margin_dac --corner ss_hot` | after | 222.8 / 187.4 | 3.50 | 1.89 | 6 | 500 | 8:22 |
| real, tt | `.venv/bin/python -m benches.margin_dac --corner tt` | before | 144.9 / 142.5 | 2.11 | 0.98 | 0 | 480.7 | 8:05 |
| real, tt | `signoff sim signoff/rx_lane.toml margin_dac --corner tt` | after | 144.9 / 142.5 | 2.11 | 0.98 | 0 | 459 | 7:42 |

On the real netlist every threshold at ss_hot and at tt came out exactly as before (largest difference 0.000 mV over all 255 codes at each corner, from the two runs' thresholds.txt), so signoff met all four rows at both. With the fault, every code now has a threshold, and the faulty steps at ss_hot are −13.17 mV from 31 to 32, 14.50 mV from 63 to 64 and −13.81 mV from 95 to 96, while the negative codes keep their steps (1.49 mV into −32, 1.25 mV into −64).

The faulted ss_hot run is still too slow for signoff's 15 minutes. Its 21 codes in the decision search took 1320 of its 2356 cycles. Six of them sit at the faulty carries (32, 64 and 96 to 99). The other 15 are 89, 91, 101, 112, 115, 121, 123 to 125, the first two negative codes, −64, −107, −109 and −112, mostly near the top of each side, where the quick cycles do not settle within 0.2 mV, as on the real netlist (6 codes in the decision search at ss_hot). The eight that spent 5 or 6 probe pairs on coarse steps before their bracket (98, 99, 115, 121, 123, 125, −109 and −112) took 85 to 107 cycles each.

## Trial that failed

We first let a quick cycle without a usable root seek (3 mV against its decision, then twice as far, then halving), started the decision search from the quick cycles' highest 0 and lowest 1, and used the median of the last four steps at every code. On the faulted copy at ss_hot this resolved every code with 8 codes in the decision search (704 CPU s, 11:48 wall). On the real netlist at ss_hot (`signoff sim signoff/rx_lane.toml margin_dac --corner ss_hot`) it missed both step rows: from code 121 up the thresholds climbed away from the old ones, by 3.7 mV at 123 and 13.6 mV at 126 (9.88 mV from 124 to 125, step error 12.69 mV). At the top of the ss_hot range slicer E's threshold depends on where it is primed from, so a search that starts a code from another level can settle on another self-consistent threshold, and the next guesses follow it. The median guess started that at code 121, where the old guess had closed on its first cycle. So a faster search for the faulted case must leave the real netlist's quick search alone wherever it succeeds today.

## Status

Fixed for the figures, open for run time. Under the fault every code now resolves at ss_hot and the bench prints its figures, which fail margin_step_error (15.35 mV against 2) and margin_step (14.50 mV against 5). The real netlist's figures are unchanged. The faulted run at ss_hot took 17 minutes of wall time here, past the bench's former 15-minute time-out, so the bench's time-out in signoff/rx_lane.toml is 25 minutes. The real netlist's runs take 8 minutes at each corner. Cutting the decision search's cost at the top of the ss_hot range (the coarse steps after a rejected secant, and the four repeated quick cycles before a fallback) without changing any code that the quick search closes today is still to do.
