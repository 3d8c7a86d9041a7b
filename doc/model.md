# Lane model

The lane model is a Python package (`model/`) on numpy, scipy and scikit-rf. It gives the statistical eye that the `model` bench signs off, the word-by-word lane that rx_ctrl trains on, and the waveform that the `lane` bench compares with the transistors. Everything it knows about the circuit comes from a parameters file that characterisation writes at the corner, from block simulations of the schematic through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| Module | Contents |
|---|---|
| `channel` | the four-conductor RLGC line and connector (victim and aggressor pairs), as a scikit-rf network and as the SPICE channel |
| `params` | the parameters file (JSON, schema 2): reading, writing and checking it |
| `pulse` | pulse responses at the DFE summer output, and the summer waveform of a bit pattern |
| `stateye` | the statistical eye, its width, height and centre, at the aggressor's worst skew |
| `bitsim` | the lane decided word by word, for training and long runs |

The block decks at one corner, and the fit of the parameters to them, are a bench, `benches/characterise.py` (`python -m benches.characterise --corner NAME`), because they run ngspice. Nothing under `model/` imports `benches/`.

## Parameters

| Parameter | Source deck |
|---|---|
| front end at the 32 pole and mix codes, pads to I summer output, 10 MHz to 40 GHz | `.ac` of the CTLE and both DFE summers, slicers in reset, 100 points a decade filled in on the 10 MHz grid |
| pad load (R and C a side) | the same `.ac`, fitted to 20 GHz |
| large-signal gain 1 − a p² | pulses through the channel at 800 and 400 mVppd at three codes |
| tap, trim and margin steps | operating points of the summer, bisection of the slicers' thresholds |
| clock path delay | ckp to ck_i through clk_buf at the real load |
| noise at the summer output | `.noise` at all 32 codes, 50 points a decade filled in on 1000 points and integrated by trapezoids |
| the tap's waveform in time | transient of the dfe level through clk_buf (below) |

A file that lacks a key, holds a number that is not finite, or carries a tap waveform whose times do not rise from the clock crossing or whose last entry is not settled fails on reading, and the benches stop.

### Decks and their cost

Characterisation runs its decks two at a time (`JOBS = 2`) and starts the longest first, so that both ngspice processes stay busy to the end. The following keep its CPU time down. Only the breakpoint-free sources move a parameter by more than 4e-6 (the tap waveform, by up to 0.004 of its step), and none of them changes a trained code.

- The `.ac` sweep runs 100 points a decade from 10 MHz to 40 GHz (361 points) rather than the 4000 points of the model's grid, and a cubic spline in log frequency fills in the grid for the response and the pad admittance. The front end has a pole and zero below 100 MHz, so a linear sweep would need every grid point there, while a logarithmic one is dense where the response bends. A spline through every other point must stay within 1e-5 of the peak response, or the run fails. Against the whole grid at tt the fill was within 7e-8 of the peak.
- The `.noise` sweep runs 50 points a decade (182 points). The density is filled in on the 1000 points from 10 MHz to 40 GHz and integrated by trapezoids as before, and the rms from every other point must agree within 1e-5. ngspice ends a `.noise` sweep by decades below its stop frequency, so the sweep is asked for one step past 40 GHz.
- The `.ac` decks keep only the four vectors that they write. Keeping every node took a fifth of their time.
- The `.ac`, `.noise` and clock decks skip ngspice's first Newton attempt (`.options noopiter`). Every operating point from scratch in them failed that attempt and was then found by gmin stepping, and the `.ac` responses did not change in any digit.
- The clock and tap waveform decks use KLU, as the `.ac` decks already did. In the tap waveform deck at tt it took 0.72 of the CPU time of ngspice's own solver, and it moved the tap step by 1e-5 and the normalised waveform by 2e-6. The pulse decks keep ngspice's own solver, because KLU moved their figures enough to change a trained code at ff_cold.
- The clock deck ends at 340 ps, where its source falls after the last rise that is measured, instead of 460 ps.
- The slicers' bisection starts on the bracket around its guess without deciding the bracket's ends first. An end is decided afterwards only if the bisection never moved from it, since a bracket that moved from both ends held. A bracket that does not hold is widened and halved as before, so the thresholds are those that deciding the ends first gives. At the guesses of a whole characterisation this saves 16 of the 60 slicer decks.
- The tap waveform deck drives its supply ramp, reference current, precharge, clocks and input from B sources (`b... v = pwl(time, t1, v1, ...)`) instead of PWL sources. ngspice sets a breakpoint at every corner of a PWL source and restarts there at a tenth of its step with first-order integration, while the B source gives the same waveform without breakpoints. Its `pwl()` goes on along its last segment, so each source ends on a flat segment far past the run. The deck took 1932 time points instead of 2156 and 8 to 10 % fewer Newton iterations at every corner.
- `--threshold`, the lane bench's threshold of slicer E at its trained codes, decides the two ends of its bracket before it halves it. Its guess (2.8 mV a trim code and 2.1 mV a margin code) is far off at the margin codes that training finds (153 mV against 104 mV at code 73 and tt), so halving first spent five decks on a bracket that did not hold. Both orders end on the same bracket, and a level that halving and widening both reach is decided once. The run took 10 to 12 bisection rounds instead of 17 to 20, and the thresholds were the same.

The other decks are as they were. The pulses have not settled when the run ends (at pole 3 mix 0 the 800 mVppd pulse is still at 2.4 mV, 1.6 % of its peak, 3 ns after the bit), and their first 2 ns are the channel's delay, so their length stays. The slicer and tap waveform decks keep their 1 ps step, because a 2 ps step moved the trim steps and the trained codes (doc/failures/characterise-cuts-that-moved-codes.md).

The slicer decks also keep their PWL clock, and their operating-point decks keep the first Newton attempt. The last rounds of the bisection decide within 0.25 mV of the threshold, where the latch has not resolved at the read instant, so any change in the time steps or in the node sets flips some of them (doc/failures/characterise-cuts-not-taken.md).

| Deck | Before | After | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|---|---|
| front_end_ac | `.ac` at 32 codes, 4000 points on the grid | `.ac` at 32 codes, 361 points, 100 a decade | 59.4 | 5.9 | 55.6 | 6.2 |
| front_end_noise | `.noise` at 32 codes, 1000 points | `.noise` at 32 codes, 182 points, 50 a decade | 32.8 | 6.9 | 31.8 | 6.6 |
| front_end_ac_full | `.ac` of the whole dfe level, 400 points | the same | 1.8 | 0.6 | 1.9 | 1.0 |
| front_end_ac_bare | `.ac` with the DACs left off, 400 points | the same | 0.4 | 0.2 | 0.5 | 0.2 |
| tap_step | 8 operating points | the same | 3.2 | 2.6 | 2.8 | 1.8 |
| slicer_op (8 decks) | operating point of each case | the same, two at a time | 8.4 | 5.1 | 8.0 | 4.7 |
| slicer rounds | transient, 90 ps at 1 ps, 60 to 62 decks | the same, 44 to 46 decks | 36.2 | 19.7 | 35.3 | 19.5 |
| pulse (6 decks) | transient, 3.05 ns at 4 ps | the same | 34.0 | 23.2 | 34.3 | 23.6 |
| clock_path | transient, 460 ps at 2 ps | transient, 340 ps at 2 ps, KLU | 28.9 | 11.7 | 24.1 | 15.8 |
| tap_wave | transient, 1.92 ns at 1 ps | the same, KLU | 58.4 | 32.2 | 54.7 | 41.7 |
| all decks | | | 263.6 | 108.1 | 248.8 | 121.1 |
| wall time (s), two at a time | | | 207 | 57 | 189 | 64 |

CPU s of each deck from `python -m benches.characterise --corner CORNER` on the schematic leaves, at commit a87b278 (before) and with these changes (after), on 2026-12-21. The machine was shared with other runs (a load of 8 to 13 on its 8 cores), so every CPU figure is inflated and varies from run to run. The pulse decks did not change and took 34 s before and 23 s after, which shows how far the load moves the figures. Run 20 minutes apart at tt, the code before took 205.3 CPU s (150 s of wall time) and the code after 109.8 CPU s (57 s).

For each corner the model bench's steps were run on the same parameters: characterisation as above, then rx_ctrl trained on the model (`benches.train`, seed 1) and the model's statistical eye at the trained codes, as `benches/training.py` does. Every parameter of the two files was compared. The response is compared as its largest change over the grid against its peak, and the tap waveform as its largest change in the normalised waveform.

| Corner | characterisation CPU s, before / after | wall time (s), before / after | largest change of a parameter | next largest | codes | eye width (UI), before / after |
|---|---|---|---|---|---|---|
| tt | 266.0 / 109.8 | 207 / 57 | tap waveform, 1.8e-06 | noise_rms_mv at p2m5, 1.2e-07 | 0, 3, 17, 0, 0, 0, 73 | 0.634894 / 0.634894 |
| ss_hot | 251.2 / 122.6 | 189 / 64 | tap waveform, 1.6e-07 | noise_input_rms_uv at p2m2, 1.3e-07 | 0, 3, 13, 0, 0, 0, 57 | 0.600541 / 0.600541 |
| ss_cold | 283.3 / 137.1 | 205 / 71 | clock delay, 1.2e-06 | noise_input_rms_uv at p3m0, 1.5e-07 | 1, 4, 15, 0, 0, 0, 90 | 0.65248 / 0.65248 |
| ff_cold | 255.7 / 179.5 | 169 / 93 | tap waveform, 4.6e-07 | noise_rms_mv at p2m1, 1.6e-07 | 0, 3, 18, 0, 0, 0, 67 | 0.604512 / 0.604512 |
| ss_hot_wire2x | 224.0 / 133.5 | 145 / 70 | clock delay, 3.9e-06 | noise_input_rms_uv at p2m2, 1.4e-07 | 0, 3, 14, 0, 0, 0, 57 | 0.596317 / 0.596317 |

Codes are pole, mix, tap, trim I, Q and E, and margin, and they are the same before and after at every corner. The pulse responses that the model forms from the two files agree within 2e-9 of their peak at every code, cursor by cursor, and the eye widths are equal to the last printed digit.

Every deck asks ngspice for its Newton iterations and transient time points (`rusage totiter tranpoints` before the end mark), and the run prints them by deck after the CPU seconds. Unlike CPU time they do not depend on the machine's load, so two versions can be compared by them on a shared machine.

The breakpoint-free sources and the `--threshold` search were compared in the same way on 2026-12-21. Characterisation ran at commit 43f39e7 with the deck counts added (before) and at commit 2add315 (after), one after the other at each corner on the shared machine (a load of about 8 on its 8 cores), and rx_ctrl was trained on each file (`benches.train`, seed 1) and the model's eye taken at the trained codes. `python -m benches.characterise --threshold e,0,MARGIN` ran at the margin code trained at the corner. Every parameter other than the tap waveform was equal to the last digit, and so was every slicer threshold of the whole characterisation. The tap waveform's largest change is in its normalised fraction, during the dip 20 ps after the clock crossing. The tap step moved by at most 7e-5 and s(UI) by at most 4e-5.

| Corner | CPU s, before / after | ngspice iterations, before / after | tap waveform deck, iterations and CPU s, before / after | tap waveform, largest change | 90 % of the tap step (ps), before / after | codes | eye width (UI), before / after | slicer E threshold (mV) at the trained margin | threshold run, CPU s and iterations, before / after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 65.3 / 58.1 | 46,758 / 46,242 | 6523, 20.5 / 6007, 16.0 | 0.0036 | 27.56 / 27.53 | 0, 3, 17, 0, 0, 0, 73 | 0.634894 / 0.634946 | 103.675 | 5.7, 5684 / 4.9, 3950 |
| ss_hot | 57.1 / 53.4 | 42,778 / 42,154 | 6491, 18.7 / 5867, 15.0 | 0.0026 | 36.65 / 36.65 | 0, 3, 13, 0, 0, 0, 57 | 0.600541 / 0.600541 | 91.075 | 5.9, 5838 / 4.7, 3823 |
| ss_cold | 69.9 / 71.2 | 50,788 / 50,198 | 6630, 20.5 / 6040, 19.9 | 0.0008 | 34.55 / 34.55 | 1, 4, 15, 0, 0, 0, 90 | 0.652480 / 0.652480 | 108.375 | 10.9, 7329 / 6.9, 5055 |
| ff_cold | 71.5 / 70.9 | 59,226 / 58,714 | 6502, 18.2 / 5990, 18.2 | 0.0010 | 21.67 / 21.67 | 0, 3, 18, 0, 0, 0, 67 | 0.604513 / 0.604513 | 97.075 | 6.2, 5927 / 5.1, 3884 |
| ss_hot_wire2x | 58.6 / 58.2 | 42,640 / 42,047 | 6412, 18.5 / 5819, 15.9 | 0.0009 | 39.06 / 39.06 | 0, 3, 14, 0, 0, 0, 57 | 0.596317 / 0.596317 | 90.325 | 6.9, 5848 / 5.2, 3832 |
| ss_cold_wire2x | 75.5 / 67.6 | 51,535 / 50,897 | 6603, 21.4 / 5965, 17.9 | 0.0041 | 36.79 / 36.79 | 1, 4, 15, 0, 0, 0, 90 | 0.652198 / 0.652305 | 107.125 | 7.0, 7323 / 4.9, 5049 |

CPU s are user and system time of the whole process (`/usr/bin/time`), and the threshold was the same before and after at every corner. The counts are ngspice's own and repeat exactly; the CPU figures move by 10 % or more from run to run on the shared machine, so a run before and one after were also made side by side at tt and ss_cold, one ngspice process each (`JOBS = 1`). They took 72.2 and 74.0 CPU s at tt and 64.6 and 62.4 at ss_cold, with the tap waveform deck at 21.1 and 17.6 and at 18.3 and 17.5 CPU s. The tap waveform deck of tt alone, its two versions run side by side twice, took 16.9 and 18.9 CPU s with PWL sources and 15.7 and 17.6 with B sources. Its saving is therefore about the 8 % of its iterations, 1.3 to 1.5 CPU s a run, and the larger drops in the table are the machine's load.

Characterisation therefore still takes 53 to 71 CPU s a corner on this machine, more than the 50 s or so that the model bench's budget leaves it. Its remaining decks are at what their figures allow. The slicer decks (18,594 iterations at tt, 40 % of the total) flip decisions with any change in their time steps or node sets, and the pulse, `.ac` and `.noise` decks feed the front end, whose gain moved the trained codes when it was scaled by 2e-4 (doc/failures/characterise-cuts-not-taken.md).

## Statistical eye

The cursors of the victim and of the aggressor are read from their pulse responses on a 0.5 ps grid of sampling phases over 1.5 UI. At each phase every cursor other than the main one is an independent ±term, and their sum is a discrete distribution on a 0.1 mV grid. Noise is Gaussian at the summer output, with the rms value that `.noise` gives at the corner and code. The bathtub at one phase is the probability that a sent 1 falls below 0. Jitter moves the sampling instant, so the bathtub is convolved in time with a dual Dirac of 4 ps peak to peak and a Gaussian of 0.5 ps rms. The eye width is the open span of that bathtub at 1e-12, and the aggressor's skew is stepped over one UI in 16 steps to find the narrowest eye.

The eye height is the full vertical opening at 1e-12 on each rail, read at the centre of the jittered eye. We find the level below which a sent 1 falls with probability 1e-12, with the same mixture of jittered phases that gives the bathtub, and the height is twice that level. No one-half weighting for the probability of a 1 is applied, so each rail carries the whole 1e-12. A closed eye has a negative height. The `model` and `lane` benches print it as `model_eye_height_1e12_mv`.

The `lane` bench's `model_eye_height_mv` is a different figure. It is the noise-free opening of the model's summer waveform on the lane run's own bits, read at the transistor lane's slicer clock crossings after the model's waveform has been aligned to the transistors' by cross-correlation (`benches/agreement.py`), and `model_error_pct` compares it with the transistors' eye height on the same samples.

## The tap in time

The DFE is half rate with its one tap fed back directly. The I summer's tap follows slicer Q's decision on the previous bit, which reaches the summer only after Q's clock-to-output delay and the tap pair's settling. Until then the I summer still carries Q's decision on the bit before, which is bit n − 3 when slicer I samples bit n. The same holds from I to Q. Taking the tap as constant over the UI would leave the early side of the eye too open.

Let s(t) be the tap's step at the other summer, counted from the deciding slicer's clock crossing and normalised to the settled step (0 before, 1 when settled). At a sampling instant τ from the slicer's own clock crossing, the other slicer decided bit n − 1 one UI earlier, so the summer carries

    −tap · [ d(n−1) · s(τ + UI) + d(n−3) · (1 − s(τ + UI)) ]

with d = ±1 for a decision of 1 or 0. A positive tap code pulls the summer down after a 1. In the statistical eye the first post-cursor becomes h1 − tap·s(τ + UI) and the third becomes h3 − tap·(1 − s(τ + UI)), both taken at the decided bits, which the eye assumes correct. The slicers' clocks sit at the eye's centre in the lane (the `lane` bench places them there), so the clock crossing that the tap is timed from must be the centre of the eye it produces. `stateye` finds that fixed point by secant steps from the centre of the settled eye, to within 0.02 ps. A later tap can only close the early side, so the centre moves by at most half as much as the crossing and the search converges. When the tap alone limits the early side, the eye's early margin is UI less the settling time, and the eye is twice that wide.

`pulse.waveform` builds the summer waveform the same way around every sampling instant, so the model's eye height on the lane's bits, its alignment to the transistors and `model_error_pct` all carry the tap's waveform. `bitsim` samples at the slicers' own crossings, where it takes s(UI), and keeps the last three decisions to apply it.

### Measurement

Characterisation runs one transient of the whole dfe level (summers, slicers I, Q and E, the dummy E slicer, SR latches, trim and margin DACs at code 0) with clk_buf driven by the lane's clock sources (15 ps edges through 50 Ω) and the tap at code 16. The input comes from an ideal level behind 470 Ω a side, the ctle_summer's load, and every net between blocks carries the lane's wire capacitance. The dfe level has no operating point at ss_cold, so the run starts with `uic` from a 100 ps ramp of vdd and iref, with vbn pulled to the iref diode until 200 ps (as in `benches/blocks/dfe_settle.sp`).

There are four events, Q deciding and I deciding, each with a decision of 1 and of 0. In each event the input forces the deciding slicer's previous decision and the other slicer's last decision to the opposite of the one wanted, and then sits at 0 so that the tap alone decides the deciding slicer (the tap at code 16, 49 to 61 mV at its summer over the corners). The other slicer is forced to 1 in every event at its next sample, so that its kickback onto the measured summer is the same each time. From the deciding sample on, the input of the two events of one direction is the same, so the difference of the measured summer's output between them holds the tap step alone (both polarities at once), and the input's own response and the kickback drop out. The difference is normalised between its value at the clock crossing and its mean from 140 to 160 ps. Every forced decision is checked, a tap step of the wrong sign fails, and so does a run that ends early. The model takes the direction that enters its ±10 % band last.

The decision here is on 49 to 61 mV. A deciding sample nearer the threshold regenerates more slowly, which `dfe_settle` covers with 10 mV.

The 70 mV forcing level assumes a summer near its design gain, where the forced output is a little over twice the tap. A summer with far less gain cannot outweigh the tap, and the other slicer then follows the tap instead of the input. When any forced decision is not taken, characterisation measures the I summer by operating points behind the same 470 Ω drive (inputs at ±70 mV, Q decided 1 and then 0, slicers in reset, DACs left off) and tries again, at most twice. Each try sets the forcing level so that the summer's forced output is 3 and then 6 times the tap. The level is capped at 300 mV, where the upper input leg reaches vdd, and a summer too weak for code 16 there is run at the largest code that it can still force (but never below 1). Holding the forced output at a fixed multiple of the tap keeps the input's residual at the deciding sample at the same share of the tap as in the first try, and the waveform is normalised, so a lower code still gives its shape. Every try checks every decision, the sign and the settling as the first does. If no try passes, or even code 1 cannot be forced at 300 mV, characterisation stops. The schematic passes on the first try, and characterisation prints the code, level and number of tries that gave the waveform (`tap_wave_code`, `tap_wave_level_mv`, `tap_wave_tries`). doc/failures/characterise-weak-summer-tap-wave.md has the runs with a weak summer.

### Results

Runs of `signoff sim signoff/rx_lane.toml model --corner CORNER` on 2026-12-21, model, with the schematic leaves (junction geometry on every device). The codes are those that rx_ctrl found on the model in each run. "Tap constant" is the same eye with the tap settled over the whole UI, on the same run's parameters and codes, as the model took it before.

| Corner | 90 % of the tap step (ps) | last entry into ±10 % (ps) | s at one UI | tap step at code 16 (mV) | codes (pole, mix, tap, margin) | eye width, tap constant (UI) | eye width, tap in time (UI) | eye height at 1e-12 (mV) | characterisation / training CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 34.6 | 34.6 | 1.008 | 54.9 | 0, 3, 17, 63 | 0.6348 | 0.6350 | 151.9 | 138.5 / 20.2 |
| ss_hot | 44.5 | 44.5 | 1.005 | 60.1 | 0, 3, 14, 54 | 0.5984 | 0.5988 | 108.4 | 154.9 / 28.4 |
| ss_cold | 42.4 | 42.4 | 1.008 | 60.5 | 1, 3, 18, 63 | 0.5372 | 0.5279 | 142.5 | 169.9 / 33.6 |
| ff_cold | 28.3 | 28.3 | 1.007 | 48.5 | 0, 3, 18, 60 | 0.6009 | 0.6054 | 138.6 | 170.8 / 22.4 |

Times are from the deciding slicer's clock crossing. I to Q and Q to I agree within 0.01 ps and 0.02 mV at every corner, and the step enters its ±10 % band once, so the two times are the same. Before it rises the step dips by up to 10 % of its size while the SR latch switches, and after it overshoots by 1 to 2 % from about 45 to 80 ps. With the forced input at 50, 70 and 90 mV at tt the 90 % time moved by 0.04 ps and the overshoot by 0.002, so the overshoot belongs to the tap and not to the summer's large-signal gain. From about 85 ps on, the other slicer's own sample leaves ±3 % that its kickback does not cancel exactly.

The eye's early edge at 1e-12 lies 21 to 25 ps before the sampling instant, that is 55 to 59 ps after the other slicer's crossing, where the tap has passed 90 % at every corner. Its late settling therefore closes nothing, and the eye width moves by less than 0.01 UI, by the overshoot: up at tt, ss_hot and ff_cold, and down at ss_cold, where it cancels more of the first post-cursor than the pulse has early in the eye. The same bench before this change (commit ca58149) gave 0.6348 UI at tt and 0.5994 UI at ss_hot, where training then picked tap 13.

The new deck took 27 to 46 CPU s of characterisation (the machine was shared with other runs). Characterisation and training together took 159 to 204 CPU s a corner, within the 300 s allowed.

### Against the transistors

`signoff sim signoff/rx_lane.toml lane --corner tt` on 2026-12-21 (schematic and model), which ran the lane at tt with single and with doubled wires, 160 bits compared in each, no bit or err error. The model's eye height is read on the same bits, codes and clock crossings as the transistors'. The "tap constant" column is the same comparison on the same transistor run, with the model's tap settled over the UI.

| Wires | tap, 90 % (ps) | transistor eye height (mV) | model eye height, tap in time (mV) | model_error_pct, tap in time | model_error_pct, tap constant | alignment (ps) | lane CPU (s) |
|---|---|---|---|---|---|---|---|
| single | 34.6 | 190.1 | 204.6 | 7.67 % | 7.66 % | 0.01 | 1052 |
| doubled | 35.9 | 188.2 | 202.5 | 7.63 % | 7.63 % | 0.25 | 1097 |

The model samples where the tap has settled, so its waveform changes the compared height by under 0.01 mV. The worse phase is Q in both runs, and the I phase moves by about 1 mV (212.4 to 211.4 mV with single wires).
