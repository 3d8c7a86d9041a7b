# esker-scan receive lane: datasheet

Pre-layout, first-cut transistor design on ASAP7 nmos_lvt and pmos_lvt. Every figure below comes from a schematic simulation (the leaves' xschem netlists and the hand-written levels above, with estimated wire loads and no extracted layout) or from the project's channel model, as marked. Nothing here is signed off: `signoff run signoff/rx_lane.toml` ends in SIGNOFF OPEN, and what is still open stands in `signoff/pending`.

## What it is

| Item | Value |
|---|---|
| Data rate | 12.5 Gb/s NRZ, half-rate clocking (6.25 GHz I and IB clocks) |
| Output | data[15:0] (bit 0 received first), err[7:0] from slicer E, word_clk at 781.25 MHz |
| Supply | one vdd: 0.70 V at tt, 0.665 V at the ss corners, 0.735 V at ff_cold |
| Reference | iref, 20 µA into the lane |
| Codes | ctle_pole[1:0], ctle_mix[2:0], dfe_tap[5:0], trim_i/q/e[5:0], margin[6:0] (sign and magnitude), cal_en |
| Ports and levels | doc/interfaces.md |

## Lane at the four corners (schematic)

Run: `signoff run signoff/rx_lane.toml` on 2026-12-20, bench `lane` (`benches/lane.py`), figures as printed in `build/signoff/rx_lane/spec/lane/<corner>/command.log`. Each run is 224 UI: 8 UI of zero differential, then PRBS7 (800 mVppd, 20 ps edges) through the channel below, with a PRBS9 aggressor half a UI from the victim. Codes fixed at pole 0, mix 4, tap 10, trims and margin 0, sampling phase 160 ps (`benches/lane_codes.toml`). 160 bits compared at each corner (ten 16-bit words, more than one PRBS7 period).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bit errors / bits compared | 0 errors, ≥ 127 bits | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 |
| eye height at the DFE summer output, worse of I and Q (mV) | ≥ 40 at ss_hot and ss_cold | 161.7 | 109.9 | 185.5 | 158.6 |
| eye height I / Q (mV) | | 165.2 / 161.7 | 121.5 / 109.9 | 192.5 / 185.5 | 158.9 / 158.6 |
| energy, vdd and iref over whole words (pJ/bit) | ≤ 1.0 at tt | 0.162 | 0.145 | 0.142 | 0.181 |
| CTLE input baseline, R3 (mV) | under 1 (review) | 1.65 | 1.44 | 1.42 | 1.91 |
| largest differential input of a CML pair (mV) | | 119.1 | 128.2 | 136.9 | 108.9 |
| lane latency (UI) | | 36 | 37 | 36 | 36 |
| ngspice CPU time of the run (s) | | 1157 | 1140 | 1258 | 1210 |

The CPU times are from six runs sharing eight cores; the same tt run alone took about 760 s in an earlier session.

### Doubled wire load (schematic)

Same run, with every wire capacitance doubled (`wire_scale = 2`), at the corners where the lock asks for it.

| Figure | ss_hot | ss_cold |
|---|---|---|
| eye height, worse of I and Q (mV) | 106.9 (−3.0 against 1×) | 185.4 (−0.1) |
| bit errors / bits compared | **37 / 160** | 0 / 160 |
| energy (pJ/bit) | 0.148 | 0.146 |

At ss_hot with doubled wires the summer eye stays open but 37 of 160 bits leave the word wrong. The slicers decide every bit right there; the deserialiser's enable flops lose ones at the parallel load, because ld_i rises only about 55 ps before the loading edge. It is on `signoff/pending` as `lane_ss_hot_wire2x_errors`, with its analysis in doc/failures/lane-ss-hot-wire2x-word-errors.md. A separate tt run with doubled wires (`signoff sim signoff/rx_lane.toml lane --corner tt`, 2026-12-20, made before the bench seeded its operating point at 35 °C) gave 0 errors in 160 bits and a 161.0 mV eye.

## Channel (model)

The project's four-conductor RLGC model of a host trace and connector (`model/channel.py`, scikit-rf), printed by `make channel` and checked by `tests/test_channel.py`:

| Figure | Target | Model |
|---|---|---|
| Sdd21 at 6.25 GHz | −14 ± 0.3 dB | −14.00 dB |
| far-end crosstalk at 6.25 GHz | −28 ± 0.5 dB | −28.00 dB |
| SPICE form against the scikit-rf pulse response | peak and shape within 3 % | 0.071 % of the peak, worst UI |

Loss and crosstalk: doc/channel_loss.png.

## Blocks (schematic, block benches outside sign-off)

Each figure names its deck under `benches/blocks/`, run with `scripts/run_deck.sh DECK CORNER` on 2026-12-20 (or, where marked, `benches/blocks/slicer_threshold.py`). None of these is a sign-off bench yet; the sign-off benches ctle_ac, dfe_settle, slicer_mc and margin_dac are on `signoff/pending`.

| Figure | Limit (row) | Deck, corner | Value |
|---|---|---|---|
| CTLE largest boost, gain at 6.25 GHz over the gain at 100 MHz | ≥ 8 dB (ctle_boost) | ctle_ac.sp, tt | 15.6 dB at pole 0, mix 7 |
| DFE summer: tap feedback edge to 90 % of the tap step, largest code | part of the 80 ps loop (dfe_settle) | dfe_summer_settle.sp, tt / ss_hot | 3.6 ps / 4.1 ps |
| slicer clock to output at 10 mV after a large opposite bit, worst of both polarities | 40 ps budget | sa_slicer_tcq.sp, tt / ss_hot | 28.7 ps / 38.6 ps |
| trim DAC first step, range | step ≤ 4 mV | slicer_threshold.py, tt | 3.19 mV, ±86 mV |
| margin DAC range, positive / negative | ≥ 80 mV (margin_range_*) | slicer_threshold.py, tt | +148.4 / −149.4 mV |
| margin DAC step from code 62 to 63 | ≤ 5 mV (margin_step) | slicer_threshold.py, tt | 2.9 mV |

The slicer and summer figures add to about 33 ps at tt and 43 ps at ss_hot against the 80 ps loop budget; that sum is an estimate, not the dfe_settle bench.

## Not characterised yet

The statistical-eye model (eye width at 1e-12, model agreement), the controller and its logic benches, mismatch (slicer_mc), the AC bench over every code at each corner as a sign-off bench, and the crossed corners. Their rows stand in `signoff/pending`.
