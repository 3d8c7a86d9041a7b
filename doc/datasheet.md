# esker-scan receive lane: datasheet

Pre-layout, first-cut transistor design on ASAP7 nmos_lvt and pmos_lvt. Every figure below comes from a schematic simulation (the leaves' xschem netlists and the hand-written levels above, with estimated wire loads and no extracted layout) or from a model (the project's channel, or the statistical model built from the schematic's block simulations), as marked. The release run of 2026-12-20 (`signoff run signoff/rx_lane.toml --release`) met every locked row and caught every fault, and ended in SIGNOFF FAIL on a pending row that nothing failed under, which was then removed (doc/release.md). The CI run that followed on the same design ended in SIGNOFF PASS. Two of the project's own checks, which signoff does not judge, stay open in `signoff/pending` (below). Unless a section says otherwise, the figures come from the release run.

Every device carries junction geometry, from the kit's design rule manual (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4: fin pitch 27 nm, gate pitch 54 nm and gate width 20 nm, so 34 nm of source and drain between gates): asej = adej = nfin · 27 nm · 34 nm and psej = pdej = 2 (nfin · 27 nm + 34 nm), written once in the device symbols. The kit's model cards leave the junction section empty, so BSIM-CMG's default junction coefficients apply.

Every locked row at every corner, with its source, is in doc/rows.md (generated from the run by `make rows-table`).

## What it is

| Item | Value |
|---|---|
| Data rate | 12.5 Gb/s NRZ, half-rate clocking (6.25 GHz I and IB clocks) |
| Output | data[15:0] (bit 0 received first), err[7:0] from slicer E, word_clk at 781.25 MHz |
| Supply | one vdd: 0.70 V at tt, 0.665 V at the ss corners, 0.735 V at ff_cold |
| Reference | iref, 20 µA into the lane |
| Codes | ctle_pole[1:0], ctle_mix[2:0], dfe_tap[5:0], trim_i/q/e[5:0], margin[7:0] (sign and magnitude), cal_en |
| Ports and levels | doc/interfaces.md |

## Training

The controller rx_ctrl trains the lane on the statistical model at each corner: offset calibration, the margin scan over the 32 pole and mix codes, calibration again at the picked code, and a last adaptation of 2048 words. The model's parameters come from block simulations of the schematic at the same corner (`model/characterise.py`). The codes below were found in the release run of 2026-12-20 (`signoff run signoff/rx_lane.toml --release`, bench lane), in Icarus around the model (`benches/train.py`). The model bench of the same run found the same codes at the four corners.

| Corner | pole | mix | tap | trim I / Q / E | margin | scan margin (LSB) | words to train_done | characterisation / training CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3 | 16 | 0 / 0 / 0 | 63 | 100 | 58204 | 134 / 37 |
| ss_hot | 0 | 3 | 13 | 0 / 0 / 0 | 55 | 83 | 54378 | 127 / 33 |
| ss_cold | 1 | 4 | 15 | 0 / 0 / 0 | 63 | 122 | 65396 | 138 / 40 |
| ff_cold | 0 | 3 | 17 | 0 / 0 / 0 | 60 | 92 | 57375 | 140 / 36 |
| ss_hot, doubled wires | 0 | 3 | 14 | 0 / 0 / 0 | 54 | 82 | 54242 | 112 / 32 |
| ss_cold, doubled wires | 1 | 4 | 15 | 0 / 0 / 0 | 63 | 122 | 65469 | 120 / 36 |

The trims are 0 because neither the model nor the transistor lane carries mismatch. slicer_mc, below, trims 40 mismatched slicers by the controller's own search. The margin is the adapted data level. At tt and ss_cold it sits on the DAC's end code, because the median data = 1 level lies above slicer E's threshold at code 63 (154.2 mV at tt and 139.4 mV at ss_cold, measured at the corner). At ss_cold the scan's upper edges stop at the end code too. The range still meets the ±80 mV that the specification asks, and a wider one would let the scan see the whole eye. The CPU times are from a run in which every bench shared eight cores.

![Training trace at tt](training_tt.png)

The trace above is the tt training of that run (`make plots`, drawn by `benches/plot_training.py`). The tap and margin adapt and the margin is stepped up and down at each of the 32 codes in turn, then the picked code is adapted once more.

![Margin scan at tt](margin_scan_tt.png)

The margin scan of the same training (model): the vertical margin that margin_scan found at each of the 32 codes, upper minus lower edge, drawn by `benches/plot_margin_scan.py` from the training trace. No code timed out, and the scan picked pole 0 mix 3 at 100 LSB (about 219 mV at the characterised 2.19 mV a step).

## Lane at the four corners (schematic)

Run: the release run of 2026-12-20 (`benches/lane.py`), at the step that sign-off uses at each corner (1 ps at tt and ff_cold, 2 ps elsewhere, doc/lane_step.md). Each run is 224 UI: 8 UI of zero differential, then PRBS7 (800 mVppd, 20 ps edges) through the channel below, with a PRBS9 aggressor at the model's worst skew. The lane starts from initial conditions (doc/failures/lane-ss-cold-operating-point.md), runs on the codes above, and is clocked so that the slicer clocks cross at the model's eye centre. 160 bits are compared at each corner (ten 16-bit words, more than one PRBS7 period). A run this short proves no low error rate, and ngspice's devices carry no noise in a transient.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bit errors / bits compared | 0 errors, ≥ 127 bits | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 |
| eye height at the DFE summer output at the clock crossing, worse of I and Q (mV) | ≥ 40 at ss_hot and ss_cold | 206.0 | 148.5 | 216.6 | 199.6 |
| eye height I / Q (mV) | | 214.2 / 206.0 | 163.3 / 148.5 | 222.1 / 216.6 | 199.6 / 200.3 |
| worst opening from the crossing to 10 ps after it (mV) | | 173.4 | 122.8 | 172.7 | 165.6 |
| model eye height on the same bits and crossings (mV) | | 221.8 | 167.6 | 247.4 | 208.0 |
| model error against the transistors | ≤ 20 % | 7.7 % | 12.9 % | 14.3 % | 4.2 % |
| model waveform alignment (ps) | within 2 ps | 0.26 | 0.02 | 0.02 | 0.26 |
| err[7:0] errors / samples compared above and below slicer E's threshold | | 0 / 2 + 65 | 0 / 2 + 64 | 0 / 21 + 44 | 1 / 4 + 62 |
| slicer E threshold at its trained codes (mV) | | 154.2 | 124.4 | 139.4 | 147.6 |
| slicer clock rise, 10–90 %, slower of I and IB (ps) | ≤ 15 at ss_hot (plan) | 9.0 | 12.3 | 10.1 | 7.5 |
| clock path delay, ckp to ck_i (ps) | | 22.5 | 28.0 | 26.1 | 18.9 |
| energy, vdd and iref over whole words (pJ/bit) | ≤ 1.0 at tt | 0.180 | 0.155 | 0.156 | 0.204 |
| CTLE input common-mode error at the first compared bit (mV) | within 10 (plan) | −6.0 | −5.5 | −5.0 | −7.0 |
| CTLE input baseline, R3 (mV) | under 1 (review) | 0.57 | 0.55 | 0.52 | 0.64 |
| CTLE input offset fitted without the pattern's ISI (mV) | | 0.37 | 0.33 | 0.31 | 0.46 |
| largest differential input of a CML pair (mV) | | 131.3 | 128.2 | 131.6 | 122.9 |
| aggressor skew, the model's worst (ps) | | 0 | 0 | 0 | 0 |
| lane CPU s (ngspice) | | 1134 | 769 | 736 | 1178 |

The model eye height in this table is noise-free, read on the lane's own bits at the transistor lane's clock crossings, so that it compares with the transistors'. Only a few samples lie above slicer E's threshold, because the trained margin is the median data = 1 level and samples within 10 mV of it are not compared. The one err miss at ff_cold is a sample just outside the 10 mV guard above that threshold, which the slicers' kickback pulls below it within the aperture (doc/failures/lane-err-kickback-aperture.md, three attempts, still open). The CTLE input's baseline is the coupling network's wander on the pattern's running disparity. Its bias resistors are 800 kΩ, so the coupling corner sits at 0.7 to 1.1 MHz (doc/failures/ctle_input-baseline-wander.md).

![tt eye at the DFE summer outputs](eye_tt.png)

The eyes above and below are the tt and ss_hot runs of that table, folded on the slicer clocks by `benches/plot_eye.py` (`make plots`). The dashed line is the sampling instant, and the notch just after it is the slicers' kickback.

![ss_hot eye at the DFE summer outputs](eye_ss_hot.png)

## Doubled wire load (schematic)

On ASAP7 nothing analog is drawn, so every wire capacitance doubled (`wire_scale = 2`) stands in for layout. The same benches ran with doubled wires in the release run of 2026-12-20, each lane trained on the model characterised with doubled wires. The lock asks for the lane with doubled wires at ss_hot and ss_cold only, and for the CTLE and the DFE loop at every corner. The change against the same corner with single wires is in brackets.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bits simulated in the lane (compared) | not run | 224 (160) | 224 (160) | not run |
| bit errors | | 0 | 0 | |
| eye height, worse of I and Q (mV) | | 143.8 (−4.6) | 216.5 (−0.1) | |
| worst opening over 10 ps (mV) | | 116.5 (−6.3) | 172.3 (−0.4) | |
| model error | | 13.9 % | 13.2 % | |
| err[7:0] errors / compared | | 0 / 66 | 0 / 66 | |
| energy (pJ/bit) | | 0.160 | 0.160 | |
| slicer clock rise (ps) | | 12.6 | 10.2 | |
| largest boost, ctle_ac (dB) | 17.39 (−0.11) | 18.22 (−0.13) | 17.17 (−0.13) | 17.30 (−0.17) |
| boost at the scan's code, ctle_ac (dB) | | 4.16 (−0.13) | 5.02 (−0.10) | |
| DFE settling, dfe_settle (ps) | 28.3 (+1.8) | 36.7 (+2.9) | 34.8 (+2.5) | 23.3 (+1.3) |

Doubling the wires costs 0.1 to 0.2 dB of boost, 1 to 3 ps of DFE settling and up to 5 mV of eye (6 mV over the aperture at ss_hot, where the tap trained one code higher with doubled wires). In the run before this one, with the CTLE input on 200 kΩ, two err samples at ss_cold with doubled wires were pulled across slicer E's threshold by the kickback; here that corner has none.

## CTLE (ctle_ac, schematic)

Bench ctle_ac (`benches/blocks/ctle_ac.sp`) runs `.ac` from the pads' differential voltage to the CTLE output at each of the 32 codes, with both DFE summers as load. The DC gain is taken at 100 MHz (S2). The row is the largest boost over the codes. The scan's code is the one that rx_ctrl picked at that corner on the model in the same sign-off run. The last row is characterisation's boost at that code, from the pads to the I summer's output, printed by the model bench as `scan_boost_db`.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| largest boost (dB) | ≥ 8, stretch ≥ 11 | 17.50 | 18.35 | 17.30 | 17.47 |
| its code (pole, mix) | | 1, 7 | 2, 7 | 2, 7 | 0, 7 |
| its DC gain / gain at 6.25 GHz (dB) | | −23.2 / −5.7 | −25.7 / −7.4 | −22.4 / −5.1 | −22.1 / −4.7 |
| scan's code (pole, mix) | | 0, 3 | 0, 3 | 1, 4 | 0, 3 |
| boost at the scan's code (dB) | | 4.01 | 4.29 | 5.11 | 3.89 |
| DC gain / gain at 6.25 GHz at the scan's code (dB) | | −9.3 / −5.3 | −11.4 / −7.2 | −10.4 / −5.3 | −8.8 / −4.9 |
| boost at the scan's code, pads to I summer (dB, model bench) | | 3.98 | 4.20 | 5.09 | 3.88 |
| input divider at 100 MHz (dB) / coupling corner (MHz) | | −9.15 / 0.87 | −9.12 / 0.70 | −9.12 / 0.69 | −9.21 / 1.13 |

Each high-pass unit of the summer carries 1.5 times a buffer unit's current, so the gain at 6.25 GHz rises with the mix code (at ss_hot from −7.9 dB at mix 0 to −6.2 dB at mix 7, pole 0) rather than staying put while the DC gain falls (doc/failures/ctle_summer-boost-from-dc-cut.md).

## DFE loop (dfe_settle, schematic)

Bench dfe_settle (`benches/blocks/dfe_settle.sp`, doc/dfe_settle.md) holds the whole dfe level with the slicers clocked through clk_buf and each tap driven by the other phase's SR latch. One slicer decides on 10 mV after about 150 mV of the opposite sign. The figure runs from its clock's 50 % crossing to the last entry of the other summer's output into ±10 % of the tap step, the worst of I to Q, Q to I and both polarities, at tap code 18 (the largest trained). Unlike the rest of this page, the table is from `signoff sim signoff/rx_lane.toml dfe_settle --corner CORNER --at wire_scale=W` of 2026-12-21, with junction geometry on every device and the direct-drive SR latch (doc/failures/sa_slicer-sr-latch-junctions.md). Doubled wires are in brackets.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| settling (ps) | ≤ 80 | 31.5 (33.3) | 42.6 (45.7) | 39.9 (42.6) | 24.6 (25.7) |
| at full-scale tap, code 31 (ps) | | 32.5 | 43.9 | 41.8 | 25.0 |
| slicer clock to SR output at 10 mV (ps) | 40 (budget) | 26.0 (27.8) | 36.2 (39.3) | 33.7 (36.4) | 19.8 (20.9) |
| tap step at code 18 (mV) | | 123.7 | 133.9 | 135.8 | 109.4 |
| slicer clock rise, 10–90 % (ps) | ≤ 15 (plan) | 10.1 | 13.7 | 10.9 | 8.2 |

## Slicer offset (slicer_mc, schematic)

Bench slicer_mc (`benches/slicer_mc.py`, doc/slicer_mc.md) draws `delvtrand` with σ = 20 mV/√nfin on every device of sa_slicer and slicer_trim for 40 fixed seeds. For each seed it finds the trim by offset_cal's own search (the sign at code 0, then five magnitude bits from the top) on the slicer's decisions with the input shorted, and measures the threshold left at that code.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| offset after trim, worst of 40 seeds (mV) | ≤ 10 | 5.05 | 4.35 | 4.15 | 5.35 |
| offset before trim, worst / σ (mV) | | 35.1 / 10.7 | 35.0 / 10.5 | 32.3 / 10.1 | 35.8 / 10.9 |
| mean trim step (mV/LSB) | | 3.37 | 3.11 | 2.82 | 3.70 |
| seeds on a saturated code | | 0 | 0 | 0 | 0 |

The worst seed (seed 1 at every corner) stays at code 0, because its offset is smaller than its own first trim step. The search stops at the last code before the threshold changes sign, so the residual can be up to one whole step. It then runs above the plan's LSB/2 + 2 mV, though inside the row.

## Margin DAC (margin_dac, schematic)

Bench margin_dac (`benches/margin_dac.py`, doc/margin_dac.md) finds slicer E's threshold at all 127 codes, −63 to 63, to 0.05 mV, with the trim at 0 and no mismatch.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| threshold at 63 over code 0 (mV) | ≥ 80 | 159.5 | 153.2 | 141.5 | 168.5 |
| threshold at code 0 over −63 (mV) | ≥ 80 | 159.2 | 151.6 | 141.1 | 168.3 |
| largest step (mV) | ≤ 5 | 3.67 | 3.73 | 3.49 | 3.81 |
| largest departure from the mean step (mV) | ≤ 2 | 1.14 | 1.31 | 1.25 | 1.13 |
| mean step (mV/LSB) | | 2.53 | 2.42 | 2.24 | 2.67 |

The transfer bows upwards towards both ends (at tt, about 2.2 mV a step from codes 8 to 32 and 3.1 mV from 48 to 63), so the largest step and its error both sit near the end codes.

## Crossed corners (schematic, outside sign-off)

`make crossed-corners` runs each block's shortest bench once at the crossings that the locked corners leave out: ss at −10 °C with low passives, ff at 105 °C and 0.665 V with low and with high passives, and ss at 105 °C with low passives. Every bench finished at every crossing and every locked row held, so no crossing needed a row of its own. The table, with its runs, is doc/crossed_corners.md (generated, 2026-12-20). The lane itself was not run at the crossings.


## Model

The statistical eye is taken at the trained codes, with the DFE tap's own waveform in time from characterisation (doc/model.md), at the aggressor's worst skew over one UI (16 steps). Its assumptions: random jitter 0.5 ps rms, dual-Dirac deterministic jitter 4 ps peak to peak, and the input noise that `.noise` gives at the corner and code, integrated from 10 MHz to 40 GHz at the DFE summer output. The error rate it gives is an estimate from those assumptions, not a measurement. Its eye height is the full vertical opening at 1e-12 on each rail, with no one-half weighting for the probability of a 1, read at the centre of the jittered eye, and it is negative when the eye is closed. Same signoff run as the lane table above (the model bench gave the same figures at the four corners).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot 2× wires | ss_cold 2× wires |
|---|---|---|---|---|---|---|---|
| eye width at 1e-12 (UI) | ≥ 0.35 | 0.641 | 0.600 | 0.636 | 0.606 | 0.599 | 0.637 |
| eye height at the centre at 1e-12 (mV) | | 166.4 | 120.2 | 185.8 | 146.5 | 112.9 | 184.5 |
| noise at the summer output (mV rms) | | 3.08 | 2.92 | 3.21 | 2.96 | 2.90 | 3.19 |
| noise referred to the pads at pole 0 mix 4 (mV rms) | | 4.16 | 5.71 | 4.00 | 3.59 | 5.83 | 4.07 |

![Bathtub at tt](bathtub_tt.png)

The bathtub is the tt model at the trained codes of that run (`make plots`, `python -m model.stateye`).

The model's front end is the `.ac` response from the pads to the DFE summer output at every code, scaled by its large-signal gain: the pulse responses of three codes through the channel at 800 mVppd fit a gain of 1 − a p² against the code's small-signal pulse peak p. The transistors still compress at 800 mVppd by more than the 5 % that the check of R1 allows (800/400 mVppd pulse ratio 1.80 to 1.97 over the corners). Four attempts on the summer did not close it without losing pulse peak or the output common-mode band, so it stays open on signoff/pending as out of reach (doc/failures/dfe_summer-large-signal-compression.md).

| Characterisation figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest boost, pads to I summer (dB) | 17.47 | 18.27 | 17.29 | 17.46 |
| its code (pole, mix) | 1, 7 | 2, 7 | 2, 7 | 0, 7 |
| its DC gain / gain at 6.25 GHz (dB) | −17.6 / −0.1 | −21.3 / −3.0 | −16.4 / +0.9 | −16.3 / +1.2 |
| boost and DC gain at pole 0 mix 4 (dB) | 6.1 / −5.7 | 6.5 / −8.9 | 5.8 / −4.1 | 5.9 / −4.9 |
| 800/400 mVppd pulse ratio at pole 0 mix 4, the largest boost, pole 3 mix 0 | 1.88, 1.93, 1.85 | 1.93, 1.97, 1.92 | 1.84, 1.93, 1.82 | 1.86, 1.90, 1.80 |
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

Each figure names its deck under `benches/blocks/`, run with `scripts/run_deck.sh DECK CORNER` on 2026-12-20 (or, where marked, a Python bench). These are the designers' block benches behind the sign-off benches above.

| Figure | Deck, corner | Value |
|---|---|---|
| DFE summer: tap feedback edge to 90 % of the tap step, largest code | dfe_summer_settle.sp, tt / ss_hot | 3.6 ps / 4.1 ps |
| slicer clock to output at 10 mV after a large opposite bit, worst of both polarities, with junctions and the direct-drive SR latch (2026-12-21) | sa_slicer_tcq.sp, tt / ss_hot (the deck's own clock buffer, 11.9 / 16.2 ps edges) | 32.4 ps / 45.5 ps |
| slicer clock rise at its real load, slower of I and IB | clk_buf.sp, ss_hot / ss_hot with doubled wires | 12.3 ps / 12.5 ps |
| deserialiser: bit errors, and ld_i's rise before its loading edge | deser_word.py, every corner and both wire loads | 0 of 264, at least 128.7 ps |

doc/clocks_and_deserialiser.md has the clock buffer and deserialiser figures at every corner and wire load.

## Controller (RTL and routed layout)

rx_ctrl (doc/controller.md) registers the lane's word and err bits before any logic uses them and runs every loop on word_clk. The bench logic_bench closes its loops around the model in cocotb on Icarus, and logic_reset drives random inputs through reset in Icarus and looks for unknown outputs. The flow figures are from the bench logic_flow, which runs `flow/run.sh`, the stock OpenROAD flow on asap7, and reads the flow's own reports on the routed layout with OpenRCX parasitics and the kit's NLDM Liberty (doc/flow.md). All from the release run of 2026-12-20.

| Figure | Limit | Value |
|---|---|---|
| controller bench: failing cases / cases | 0 / ≥ 6 | 0 / 13 |
| unknown outputs after reset | 0 | 0 in 512 cycles |
| setup slack, slow corner (SS, 0.63 V, 100 °C), 5 % derate | ≥ 0 | 0.031 ns |
| hold slack, slow corner | ≥ 0 | 0.022 ns |
| setup slack, fast corner (FF, 0.77 V, 25 °C), 5 % derate | ≥ 0 | 0.281 ns |
| hold slack, fast corner | ≥ 0 | 0.018 ns |
| violations after detailed routing | 0 | 0 |
| derate applied, early and late | ≥ 5 % | 5 % |
| core area / cell area | | 972 µm² / 475 µm² |
| cells without fill / flops | | 4035 / 364 |
| word clock | | 781.25 MHz (1280 ps) |
| flow wall time (3 cores) | | 727 s |

![Routed controller](controller_layout.png)

The picture is the routed controller of that run (6_final.gds), drawn with the platform's layer properties by `benches/plot_layout.py` (`make layout-plot`). Setup at the slow corner closes with 31 ps, on the register read path and the code comparison that guards each word after a code change (doc/flow.md).

## Long transistor run (schematic, outside CI)

`make lane-long` runs the lane bench at tt for 1104 UI at a 1 ps step, on the codes it trains at that corner (doc/lane_long.md). The run on the current design (2026-12-20, 21:20 to 23:10 UTC, by hand with that target's options, leaves and controller of commit 2e4eaa2) trained to the release run's codes and compared 1040 bits, 8.2 PRBS7 periods, with 0 bit errors and 0 err errors. Its eye height was 202.5 mV (worse of I and Q) and 166.6 mV over the aperture, in 5685 s of ngspice CPU. An earlier run, before the 800 kΩ input bias and the registered controller inputs, gave the same counts and 197.6 mV. 1040 correct bits bound the error rate to about 3e-3 at 95 % confidence and no lower; the error rate at 1e-12 is the model's estimate above.

## Faults

Each fault is a patch that signoff applies to a copy of the project, which must then fail its row. All four were caught in the release run.

| Fault | Slip | Row it fails |
|---|---|---|
| fault_logic | the sign of the previous bit swapped in dfe_lms's tap step | logic_bench |
| fault_circuit_model | the DFE summer's degeneration entered as 20k instead of 20 Ω | eye_width (model) |
| fault_circuit | margin_dac's bit-5 unit on the xn side entered as 23 fins instead of 32 | margin_step_error |
| fault_layout | the flow's timing derate typed as 0.5 % instead of 5 % | flow_derate |

## Not characterised

The lane at the crossed corners (the blocks' benches were run there), and the lane with mismatch (slicer_mc covers the slicers' offsets). Two of the project's own checks stay open in `signoff/pending` after three or more recorded attempts each: the 800/400 mVppd pulse ratio of characterisation (large_signal_ratio), and err[7:0] against slicer E's expected decisions near its threshold (err_check).
