# esker-scan receive lane: datasheet

Pre-layout, first-cut transistor design on ASAP7 nmos_lvt and pmos_lvt. Every figure below comes from a schematic simulation (the leaves' xschem netlists and the hand-written levels above, with estimated wire loads and no extracted layout) or from a model (the project's channel, or the statistical model built from the schematic's block simulations), as marked. Nothing here is signed off: `signoff run signoff/rx_lane.toml` ends in SIGNOFF OPEN, and what is still open stands in `signoff/pending`.

## What it is

| Item | Value |
|---|---|
| Data rate | 12.5 Gb/s NRZ, half-rate clocking (6.25 GHz I and IB clocks) |
| Output | data[15:0] (bit 0 received first), err[7:0] from slicer E, word_clk at 781.25 MHz |
| Supply | one vdd: 0.70 V at tt, 0.665 V at the ss corners, 0.735 V at ff_cold |
| Reference | iref, 20 µA into the lane |
| Codes | ctle_pole[1:0], ctle_mix[2:0], dfe_tap[5:0], trim_i/q/e[5:0], margin[6:0] (sign and magnitude), cal_en |
| Ports and levels | doc/interfaces.md |

## Training

The controller rx_ctrl trains the lane on the statistical model at each corner: offset calibration, the margin scan over the 32 pole and mix codes, calibration again at the picked code, and a last adaptation of 2048 words. The model's parameters come from block simulations of the schematic at the same corner (`model/characterise.py`). The codes below were found by `make -j12 lane-step` on 2026-12-20, in Icarus around the model (`benches/train.py`); both runs of each corner found the same codes.

| Corner | pole | mix | tap | trim I / Q / E | margin | scan margin (LSB) | words to train_done | characterisation / training CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3 | 16 | 0 / 0 / 0 | 61 | 91 | 55001 | 188 / 35 |
| ss_hot | 0 | 3 | 13 | 0 / 0 / 0 | 51 | 77 | 51827 | 186 / 30 |
| ss_cold | 0 | 4 | 18 | 0 / 0 / 0 | 63 | 123 | 61419 | 193 / 42 |
| ff_cold | 0 | 4 | 14 | 0 / 0 / 0 | 53 | 87 | 53970 | 193 / 35 |
| ss_hot, doubled wires | 0 | 3 | 14 | 0 / 0 / 0 | 50 | 74 | 51495 | 185 / 32 |
| ss_cold, doubled wires | 0 | 4 | 18 | 0 / 0 / 0 | 63 | 117 | 61734 | 192 / 39 |

The trims are 0 because neither the model nor the transistor lane carries mismatch; slicer_mc, which will, is not built yet. The margin is the adapted data level. At ss_cold it sits on the DAC's end code: the median data = 1 level lies above slicer E's threshold at code 63 (139.4 mV, measured at the corner), so the margin saturates there and the scan's upper edges stop at the end code. The range still meets the ±80 mV that the specification asks; a wider one would let the scan see the whole eye at ss_cold. The CPU times are from twelve runs sharing eight cores.

![Training trace at tt](training_tt.png)

The trace above is the tt training of that run (`make plots`, drawn by `benches/plot_training.py`): the tap and margin adapt and the margin is stepped up and down at each of the 32 codes in turn, then the picked code is adapted once more.

## Lane at the four corners (schematic)

Run: `make -j12 lane-step` on 2026-12-20 (`benches/lane.py`), the run at the step that sign-off uses at each corner (1 ps at tt and ff_cold, 2 ps elsewhere, doc/lane_step.md). Each run is 224 UI: 8 UI of zero differential, then PRBS7 (800 mVppd, 20 ps edges) through the channel below, with a PRBS9 aggressor at the model's worst skew. The lane starts from initial conditions (doc/failures/lane-ss-cold-operating-point.md), runs on the codes above, and is clocked so that the slicer clocks cross at the model's eye centre. 160 bits compared at each corner (ten 16-bit words, more than one PRBS7 period). A run this short proves no low error rate, and ngspice's devices carry no noise in a transient.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bit errors / bits compared | 0 errors, ≥ 127 bits | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 |
| eye height at the DFE summer output at the clock crossing, worse of I and Q (mV) | ≥ 40 at ss_hot and ss_cold | 187.8 | 142.3 | 210.2 | 178.9 |
| eye height I / Q (mV) | | 187.8 / 191.8 | 149.1 / 142.3 | 224.7 / 210.2 | 180.4 / 178.9 |
| worst opening from the crossing to 10 ps after it (mV) | | 160.7 | 119.9 | 170.1 | 146.1 |
| model eye height on the same bits and crossings (mV) | | 188.3 | 158.5 | 234.7 | 191.3 |
| model error against the transistors | ≤ 20 % | 0.3 % | 11.4 % | 11.7 % | 7.0 % |
| model waveform alignment (ps) | within 2 ps | 0.26 | 0.02 | 0.00 | 0.26 |
| err[7:0] errors / samples compared above and below slicer E's threshold | | 0 / 2 + 65 | 0 / 5 + 57 | 0 / 21 + 43 | 0 / 3 + 58 |
| slicer E threshold at its trained codes (mV) | | 148.0 | 112.5 | 139.4 | 126.2 |
| slicer clock rise, 10–90 %, slower of I and IB (ps) | ≤ 15 at ss_hot (plan) | 9.1 | 12.4 | 9.8 | 7.5 |
| clock path delay, ckp to ck_i (ps) | | 22.5 | 28.0 | 26.1 | 18.9 |
| energy, vdd and iref over whole words (pJ/bit) | ≤ 1.0 at tt | 0.174 | 0.151 | 0.155 | 0.194 |
| CTLE input common-mode error at the first compared bit (mV) | within 10 (plan) | −5.7 | −5.3 | −4.8 | −6.1 |
| CTLE input baseline, R3 (mV) | under 1 (review) | 1.85 | 1.64 | 1.65 | 2.04 |
| largest differential input of a CML pair (mV) | | 124.2 | 128.0 | 143.2 | 109.2 |
| aggressor skew, the model's worst (ps) | | 0 | 0 | 0 | 0 |

The model eye height in this table is noise-free, read on the lane's own bits at the transistor lane's clock crossings, so that it compares with the transistors'. Only a few samples lie above slicer E's threshold, because the trained margin is the median data = 1 level and samples within 10 mV of it are not compared.

![tt eye at the DFE summer outputs](eye_tt.png)

The eye above is the tt run of that table, folded on the slicer clocks by `benches/plot_eye.py` (`make plots`); the dashed line is the sampling instant.

### Doubled wire load (schematic)

Same runs, with every wire capacitance doubled (`wire_scale = 2`), at the corners where the lock asks for it; each trained on the model characterised with doubled wires.

| Figure | ss_hot | ss_cold |
|---|---|---|
| eye height, worse of I and Q (mV) | 136.9 (−5.4 against 1×) | 205.8 (−4.4) |
| worst opening over 10 ps (mV) | 112.6 | 168.9 |
| bit errors / bits compared | 0 / 160 | 0 / 160 |
| model error | 12.5 % | 12.6 % |
| energy (pJ/bit) | 0.156 | 0.158 |
| slicer clock rise (ps) | 12.5 | 10.1 |
| clock path delay (ps) | 30.9 | 28.8 |
| largest boost over the 32 codes, characterisation (dB) | 15.62 (−0.15) | 14.81 (−0.21) |

The boost figures are characterisation's `.ac` over the 32 codes, not the sign-off bench ctle_ac, which is not built yet. DFE settling with doubled wires is not measured yet (dfe_settle is not built).

## Model

The statistical eye is taken at the trained codes, with one-tap DFE, at the aggressor's worst skew over one UI (16 steps). Its assumptions: random jitter 0.5 ps rms, dual-Dirac deterministic jitter 4 ps peak to peak, and the input noise that `.noise` gives at the corner and code, integrated from 10 MHz to 40 GHz at the DFE summer output. The error rate it gives is an estimate from those assumptions, not a measurement. Same runs as the lane table above.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot 2× wires | ss_cold 2× wires |
|---|---|---|---|---|---|---|---|
| eye width at 1e-12 (UI) | ≥ 0.35 | 0.589 | 0.610 | 0.632 | 0.650 | 0.605 | 0.632 |
| eye height at the centre at 1e-12 (mV) | | 136.6 | 112.6 | 178.3 | 145.2 | 106.6 | 175.9 |
| noise at the summer output (mV rms) | | 2.99 | 2.87 | 3.06 | 2.70 | 2.85 | 3.04 |
| noise referred to the pads at pole 0 mix 4 (mV rms) | | 4.61 | 6.52 | 4.50 | 3.86 | 6.68 | 4.60 |

![Bathtub at tt](bathtub_tt.png)

The bathtub is the tt model at the trained codes (`make plots`, `python -m model.stateye`).

The model's front end is the `.ac` response from the pads to the DFE summer output at every code, scaled by its large-signal gain: the pulse responses of three codes through the channel at 800 mVppd fit a gain of 1 − a p² against the code's small-signal pulse peak p, within 0.4 % at tt. The transistors still compress at 800 mVppd by more than the 5 % that the check of R1 allows (800/400 mVppd pulse ratio 1.80 to 1.97 over the corners), which is open on signoff/pending (doc/failures/dfe_summer-large-signal-compression.md).

| Characterisation figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest boost, code pole 0 mix 7 (dB) | 15.60 | 15.77 | 15.03 | 15.48 |
| its DC gain / gain at 6.25 GHz (dB) | −16.6 / −1.0 | −19.0 / −3.3 | −14.7 / +0.3 | −16.2 / −0.7 |
| boost and DC gain at pole 0 mix 4 (dB) | 4.6 / −5.4 | 4.8 / −8.3 | 4.3 / −3.7 | 4.5 / −4.6 |
| 800/400 mVppd pulse ratio at pole 0 mix 4, mix 7, pole 3 mix 0 | 1.90, 1.94, 1.85 | 1.94, 1.96, 1.92 | 1.87, 1.92, 1.82 | 1.88, 1.93, 1.80 |
| tap step (mV/LSB) | 3.40 | 3.55 | 3.67 | 3.01 |
| trim step I / E (mV/LSB) | 3.00 / 2.75 | 2.82 / 2.62 | 2.60 / 2.41 | 3.09 / 2.82 |
| margin step at ±16 codes (mV/LSB) | 2.19 | 2.10 | 1.90 | 2.24 |

`bitsim`, the word-by-word model that the controller trains on, ran at 381,000 to 437,000 bits/s in four runs of `make bitsim-benchmark` on 2026-12-20 (20,000 words each, on a loaded machine).

## Channel (model)

The project's four-conductor RLGC model of a host trace and connector (`model/channel.py`, scikit-rf). The first two figures are printed by `python -m model.channel --figures` (2026-12-20); the SPICE form's comparison is from `tests/test_channel_spice.py`, which drives build/channel/channel.sp in ngspice and compares it with the scikit-rf pulse response on the same time axis, with no alignment.

| Figure | Target | Model |
|---|---|---|
| Sdd21 at 6.25 GHz | −14 ± 0.3 dB | −14.00 dB |
| far-end crosstalk at 6.25 GHz | −28 ± 0.5 dB | −28.00 dB |
| SPICE form against the scikit-rf pulse response: peak time, largest waveform error | within 2 ps, 1 % of the peak | equal, 0.08 % (victim); equal, 0.30 % (crosstalk) |

Loss and crosstalk: doc/channel_loss.png.

## Blocks (schematic, block benches outside sign-off)

Each figure names its deck under `benches/blocks/`, run with `scripts/run_deck.sh DECK CORNER` on 2026-12-20 (or, where marked, a Python bench). None of these is a sign-off bench yet; the sign-off benches ctle_ac, dfe_settle, slicer_mc and margin_dac are on `signoff/pending`.

| Figure | Limit (row) | Deck, corner | Value |
|---|---|---|---|
| DFE summer: tap feedback edge to 90 % of the tap step, largest code | part of the 80 ps loop (dfe_settle) | dfe_summer_settle.sp, tt / ss_hot | 3.6 ps / 4.1 ps |
| slicer clock to output at 10 mV after a large opposite bit, worst of both polarities | 40 ps budget | sa_slicer_tcq.sp, tt / ss_hot (10.8 ps clock edge) | 28.7 ps / 38.6 ps |
| slicer clock rise at its real load, slower of I and IB | 15 ps at ss_hot (plan) | clk_buf.sp, ss_hot / ss_hot with doubled wires | 12.3 ps / 12.5 ps |
| deserialiser: bit errors, and ld_i's rise before its loading edge | 0 | deser_word.py, every corner and both wire loads | 0 of 264, at least 128.7 ps |

doc/clocks_and_deserialiser.md has the clock buffer and deserialiser figures at every corner and wire load. The slicer and summer figures add to about 33 ps at tt and 43 ps at ss_hot against the 80 ps loop budget; that sum is an estimate, not the dfe_settle bench.

## Not characterised yet

The sign-off benches ctle_ac, dfe_settle, slicer_mc and margin_dac, the controller's flow, mismatch, and the crossed corners. Their rows stand in `signoff/pending`.
