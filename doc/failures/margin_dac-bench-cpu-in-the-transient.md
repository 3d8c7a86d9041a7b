# margin_dac bench: the CPU goes into the transient, not into the search

We tried to bring the bench down to about 250 CPU s a corner by taking the split readings off the whole saved vectors. Every cycle formed outp − outn over the whole run and called `meas ... find ... at=` twelve times, each scanning from t = 0, so that part grows with the square of the run. In the trial bench a measured cycle interpolated its splits between its own time points (the rule of meas), and primes, settle cycles and bracket decisions read only the decision.

The trial saved nothing we could measure. Over codes 0 to 127 at tt, run side by side on the same machine, the committed bench took 254.8 CPU s and the trial 275.3 s, for the same 461 cycles and the same thresholds within 0.001 mV (`benches.margin_dac` search on those codes, schematic, 2026-12-21). The machine was shared, so the two figures differ by noise alone.

## Cause

The quadratic part is small. A deck of a few sources with 125000 saved points, the length of a whole ss_hot run, spent 1.95 CPU s on 200 rounds of the old split and its twelve meas, so about 10 ms a cycle at the end of a run and about 6 s over all of it.

The transient takes the rest. A 16-code run at tt (107 cycles, `rusage all`) took 10081 time points, 94 a cycle, and 32100 Newton iterations, 3.2 a point, and device loading took 63.8 s of the 70.4 s of transient. The 2 ps step limit alone gives 80 points a cycle. The other 14 come after the four breakpoints of the clock pulse, where ngspice restarts at a tenth of the last step. On the full run at about 700 cycles, perf put 59 % of the samples in bsimcmg.osdi, 22 % in libm (called from the model) and 14 % in ngspice itself, which holds the transient, the matrix solution and the interpreter together. Schematic, tt, 2026-12-21.

A code needs at least three cycles, two of prime and one measured, so the 255 codes and their two warm-ups cost at least about 850 cycles. The runs take 931 (ff_cold) to 1266 (ss_hot). At the 0.43 CPU s a cycle that CI records at tt, that floor alone is about 365 s.

The trial also changed thresholds, although its readings agree with meas to the digits that meas keeps (meas stores its result with seven significant digits). We ran it at the four corners with `.venv/bin/python -m benches.margin_dac --corner CORNER` and at ss_hot with fault_circuit (schematic, 2026-12-21). At ss_hot and ff_cold it took the same cycles as the committed bench and every code agreed within 0.002 mV. At tt and ss_cold the last digits were enough for the search to take a root from another delay at one code on the negative side (code −9 at tt, −39 at ss_cold). From there on the two benches sampled different cycles, and the codes below moved by up to 0.38 mV at tt and 0.64 mV at ss_cold, with range_neg up 0.26 mV at tt and down 0.64 mV at ss_cold. Under fault_circuit at ss_hot the two benches parted from code 119 on, and code −127 moved by 7.8 mV, where both give single steps from −2.6 to 5.0 mV. So the quick search reproduces a threshold only to a few tenths of a millivolt when the serving delay changes, and to several millivolts near the top of a faulted ss_hot run.

## Fix

None in the bench. The trial was not kept, since it moved thresholds for no saving. Getting near 250 s needs about two cycles a code, which means a prime of one cycle or a larger step limit, and both move the thresholds (`margin_dac-bench-quick-history.md`, and the 4 ps step in doc/margin_dac.md).
