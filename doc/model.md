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
| front end at the 32 pole and mix codes, pads to I summer output, 10 MHz to 40 GHz | `.ac` of the CTLE and both DFE summers, slicers in reset |
| pad load (R and C a side) | the same `.ac`, fitted to 20 GHz |
| large-signal gain 1 − a p² | pulses through the channel at 800 and 400 mVppd at three codes |
| tap, trim and margin steps | operating points of the summer, bisection of the slicers' thresholds |
| clock path delay | ckp to ck_i through clk_buf at the real load |
| noise at the summer output | `.noise` at all 32 codes |
| the tap's waveform in time | transient of the dfe level through clk_buf (below) |

A file that lacks a key, holds a number that is not finite, or carries a tap waveform whose times do not rise from the clock crossing or whose last entry is not settled fails on reading, and the benches stop.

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
