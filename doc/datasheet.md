# esker-scan receive lane: datasheet

Pre-layout, first-cut transistor design on ASAP7 nmos_lvt and pmos_lvt. Every figure below comes from a schematic simulation (the leaves' xschem netlists and the hand-written levels above, with estimated wire loads and no extracted layout), from the controller's RTL or its routed layout, or from a model (the project's channel, or the statistical model built from the schematic's block simulations), as marked. Unless a section says otherwise, the figures come from the CI run of 0582585 on 2026-12-22 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/rx_lane.toml`). In that run every lane ran 208 UI, solved with KLU at a 3 ps maximum step at tt, ss_hot, ss_cold and both doubled-wire cases and at 2 ps at ff_cold, with the transmitters and clocks as B sources without breakpoints at every case but tt (doc/lane_step.md), and dfe_settle ran at a 2 ps step. Its spec check ended OPEN with 32 of 36 items passed, 1085 s. The four that failed are pi_step, pi_monotonic, pi_inl and timing_agreement, the rows of the timing-margin scan, which is not built yet and stands on signoff/pending. Every other locked row was met at every corner that the lock asks for, and so were the stretch rows with doubled wires and the project's own rows (margin_headroom, err_check, slicer_clock_rise, ctle_input_cm and flow_period, and the training-flag rows lane_cal_fail, lane_scan_fail, model_cal_fail and model_scan_fail, each at most 0 at every corner so that a training that ends in failure fails sign-off). Its faults check caught all four faults that CI plants (4 of 4 items passed, 259 s). A fifth, fault_margin_dac, is planted only at a release. The run's last line was `SIGNOFF OPEN rx_lane (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (exit 0), and beside it 1171 unit tests passed in 114.61 s. The whole of `.ci/run` took 1372 s (22 min 52 s) of wall time on eight cores and printed `ci: CPU 5906 s (user 5799 s, sys 108 s)`, against the 30-minute aim and the budget of 10,000 CPU s (CI time, below). Only SIGNOFF PASS is signed off; the run is OPEN because the timing-scan rows are not built yet.

Every device carries junction geometry, from the kit's design rule manual (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4: fin pitch 27 nm, gate pitch 54 nm and gate width 20 nm, so 34 nm of source and drain between gates): asej = adej = nfin · 27 nm · 34 nm and psej = pdej = 2 (nfin · 27 nm + 34 nm), written once in the device symbols. The kit's model cards leave the junction section empty, so BSIM-CMG's default junction coefficients apply. The release run of 2026-12-20 (doc/release.md) was on the design before junction geometry and before the circuit changes of 2026-12-21 (the SR latch, clk_div8's load path, the 8-bit margin DAC and the lane's start), and none of its figures is quoted here as current.

doc/rows.md holds every locked row and every row of the project's own at every corner, as signoff read them in the same CI run. `make rows-table` generates it from a run's values.csv with `scripts/rows_table.py`.

## What it is

| Item | Value |
|---|---|
| Data rate | 12.5 Gb/s NRZ, half-rate clocking (6.25 GHz I and IB clocks) |
| Output | data[15:0] (bit 0 received first), err[7:0] from slicer E, word_clk at 781.25 MHz |
| Supply | one vdd: 0.70 V at tt, 0.665 V at the ss corners, 0.735 V at ff_cold |
| Reference | iref, 20 µA into the lane |
| Codes | ctle_pole[1:0], ctle_mix[2:0], dfe_tap[5:0], trim_i/q/e[5:0], margin[7:0] (sign and magnitude, ±127), cal_en |
| Ports and levels | doc/interfaces.md |

## Training

The controller rx_ctrl trains the lane on the statistical model at each corner: offset calibration, the margin scan over the 32 pole and mix codes, calibration again at the picked code, and a last adaptation of 2048 words. The model's parameters come from block simulations of the schematic at the same corner (`benches/characterise.py`). The codes below were found by the lane bench of the CI run, in Icarus around the model (`benches/train.py`). The model bench of the same run found the same codes at the four corners.

| Corner | pole | mix | tap | trim I / Q / E | margin | margin headroom (%) | scan margin (LSB) | words to train_done | characterisation / training CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3 | 17 | 0 / 0 / 0 | 76 | 40.2 | 117 | 62075 | 63 / 8.9 |
| ss_hot | 0 | 3 | 13 | 0 / 0 / 0 | 59 | 53.5 | 86 | 55652 | 59 / 7.3 |
| ss_cold | 2 | 4 | 13 | 0 / 0 / 0 | 88 | 30.7 | 136 | 67721 | 74 / 8.7 |
| ff_cold | 0 | 4 | 15 | 0 / 0 / 0 | 67 | 47.2 | 109 | 60437 | 76 / 7.5 |
| ss_hot, doubled wires | 0 | 3 | 13 | 0 / 0 / 0 | 59 | 53.5 | 89 | 55666 | 55 / 7.2 |
| ss_cold, doubled wires | 1 | 4 | 15 | 0 / 0 / 0 | 94 | 26.0 | 151 | 67862 | 70 / 8.0 |

The trims are 0 because neither the model nor the transistor lane carries mismatch. slicer_mc, below, trims 40 mismatched slicers by the controller's own search. The margin is the adapted data level on the 8-bit code, ±127 at 0.91 mV a code on average at tt (margin_dac, below). The margin headroom is the share of the range left beyond the adapted code, 100 (1 − |margin| / 127). The margin adapted to codes 59 to 88 at the four corners, which leaves 31 to 54 % of the code range beyond it, and to 94 at ss_cold with doubled wires, which leaves 26 %. The model takes the margin DAC as linear at its step near ±16 codes, while the DAC's steps shrink towards its end codes, so these codes stand for higher levels in the model than slicer E reaches at them (Margin DAC, below). The CPU times are from a run in which every bench shared eight cores, with the unit tests running beside the sign-off. Training takes under a fifth of what it did in the CI run of 9b840f8 (44 to 60 CPU s), because the bench now hands rx_ctrl batches of words worked out ahead and wakes Python only when a code or flag moves (doc/controller.md, Simulation speed).

![Training trace at tt](training_tt.png)

The trace above is the tt training of the CI run (model and RTL, drawn by `benches/plot_training.py`, the command of `make plots` pointed at that run's lane folder). The tap and margin adapt and the margin is stepped up and down at each of the 32 codes in turn, then the picked code is adapted once more.

![Margin scan at tt](margin_scan_tt.png)

The margin scan of the same training (model and RTL): the vertical margin that margin_scan found at each of the 32 codes, upper minus lower edge, drawn by `benches/plot_margin_scan.py` from the training trace. No code timed out, and the scan picked pole 0 mix 3 at 117 LSB, about 208 mV at the model's 1.78 mV a step.

## Lane at the four corners (schematic)

Run: the lane bench (`benches/lane.py`) of the CI run. Its transient is solved with KLU at a 3 ps maximum step at tt, ss_hot, ss_cold and both doubled-wire cases and at 2 ps at ff_cold, each step shown against 1 ps by `make lane-step` on 2026-12-21 (doc/lane_step.md). At every case but tt the transmitters and clocks are B sources, `pwl(time, ...)` through the same corners, which set no breakpoints, so the transient takes the 5556 time points that the 3 ps step sets instead of about 8000. They were shown against the PWL V sources and against 1 ps on 2026-12-21 and 2026-12-22 (doc/lane_step.md, samples within 1.7 mV of 1 ps where compared, every data bit equal). Against 1 ps the coarse steps read the eye up to 3.6 mV lower and the clock's rise 0.2 to 0.6 ps slower, so both figures err towards their limits. Each run is 208 UI: 8 UI of zero differential, then PRBS7 (800 mVppd, 20 ps edges) through the channel below, with a PRBS9 aggressor at the model's worst skew. The transient starts from the deck solved at 35 °C (doc/failures/lane-ss-cold-operating-point.md). Every node is held at that initial condition while ngspice solves the devices' internal nodes, and is let go at the first step. The lane no longer starts with `uic`, which left those internal nodes at 0 V and the CTLE input's common mode about 14 mV low (doc/failures/ctle_input-cm-error-junctions.md). The lane runs on the codes above and is clocked so that the slicer clocks cross at the model's eye centre. 144 bits are compared at each corner (nine 16-bit words, more than one PRBS7 period). A run this short proves no low error rate, and ngspice's devices carry no noise in a transient.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bit errors / bits compared | 0 errors, ≥ 127 bits | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 |
| eye height at the DFE summer output at the clock crossing, worse of I and Q (mV) | ≥ 40 at ss_hot and ss_cold | 189.4 | 143.0 | 191.0 | 170.2 |
| eye height I / Q (mV) | | 195.2 / 189.4 | 158.0 / 143.0 | 191.0 / 205.1 | 172.4 / 170.2 |
| worst opening from the crossing to 10 ps after it (mV) | | 155.7 | 112.2 | 153.8 | 129.6 |
| model eye height on the same bits and crossings (mV) | | 208.2 | 155.6 | 203.3 | 199.8 |
| model error against the transistors | ≤ 20 % | 9.9 % | 8.8 % | 6.4 % | 17.4 % |
| model waveform alignment (ps) | within 2 ps | −0.24 | −0.23 | −0.23 | 0.012 |
| err[7:0] errors / samples compared above and below slicer E's threshold | errors 0 (row err_check, the project's own) | 0 / 35 + 35 | 0 / 31 + 35 | 0 / 36 + 35 | 0 / 36 + 35 |
| slicer E threshold at its trained codes (mV) | | 91.5 | 82.8 | 90.2 | 83.8 |
| margin headroom (%) | ≥ 15 (row margin_headroom, the project's own) | 40.2 | 53.5 | 30.7 | 47.2 |
| slicer clock rise, 10–90 %, slower of I and IB (ps) | ≤ 15 at every corner (row slicer_clock_rise, the project's own) | 10.4 | 14.1 | 11.5 | 8.4 |
| clock path delay, ckp to ck_i (ps) | | 26.1 | 33.0 | 30.8 | 21.6 |
| energy, vdd and iref over whole words (pJ/bit) | ≤ 1.0 at tt | 0.201 | 0.172 | 0.172 | 0.226 |
| CTLE input common-mode error at the first compared bit (mV) | within ±10 (row ctle_input_cm, the project's own) | −2.5 | −2.8 | −2.4 | −0.9 |
| CTLE input baseline, R3 (mV) | under 1 (design review R3; printed, no row) | 0.71 | 0.69 | 0.73 | 0.77 |
| CTLE input offset fitted without the pattern's ISI (mV) | | 0.44 | 0.40 | 0.45 | 0.52 |
| largest differential input of a CML pair (mV) | | 126.2 | 126.6 | 126.2 | 109.7 |
| aggressor skew, the model's worst (ps) | | 0 | 0 | 0 | 75 |
| source form / time points of the transient | | PWL V, 7969 | B, 5556 | B, 5556 | B, 8329 |
| lane CPU s (ngspice) | | 259 | 204 | 208 | 284 |

The model eye height in this table is noise-free, read on the lane's own bits at the transistor lane's clock crossings, so that it compares with the transistors'. The model's waveform carries the DFE tap in time (doc/model.md), and it samples where the tap has settled. Samples within 10 mV of slicer E's threshold are not compared. Slicer E sits at the threshold of the adapted margin code, which is below the model's data level (Margin DAC, below), so about half of the compared samples lie above it. err[7:0] matched slicer E's expected decisions at every corner and at ss_hot and ss_cold with doubled wires (err_errors 0). The CTLE input's baseline is the coupling network's wander on the pattern's running disparity. Its bias resistors are 800 kΩ, so the coupling corner sits at 0.7 to 1.1 MHz (doc/failures/ctle_input-baseline-wander.md).

![tt eye at the DFE summer outputs](eye_tt.png)

The eyes above and below are the tt and ss_hot runs of that table, folded on the slicer clocks by `benches/plot_eye.py` (the command of `make plots`). The dashed line is the sampling instant, and the notch just after it is the slicers' kickback.

![ss_hot eye at the DFE summer outputs](eye_ss_hot.png)

## Doubled wire load (schematic)

On ASAP7 nothing analog is drawn, so every wire capacitance doubled (`wire_scale = 2`) stands in for layout. The same benches ran with doubled wires in the CI run, each lane trained on the model characterised with doubled wires. The lock asks for the lane with doubled wires at ss_hot and ss_cold only, and for the CTLE and the DFE loop at every corner. The change against the same corner with single wires is in brackets.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bits simulated in the lane (compared) | not run | 208 (144) | 208 (144) | not run |
| bit errors | | 0 | 0 | |
| eye height, worse of I and Q (mV) | | 142.1 (−0.9) | 206.8 (+15.8) | |
| worst opening over 10 ps (mV) | | 111.8 (−0.4) | 167.9 (+14.0) | |
| model error | | 8.3 % | 13.2 % | |
| err[7:0] errors / compared | | 0 / 65 | 0 / 72 | |
| margin headroom (%) | | 53.5 | 26.0 | |
| energy (pJ/bit) | | 0.176 | 0.178 | |
| slicer clock rise (ps) | | 14.4 | 11.8 | |
| largest boost, ctle_ac (dB) | 16.94 (−0.08) | 17.64 (−0.12) | 16.66 (−0.09) | 16.42 (−0.15) |
| boost at the scan's code, ctle_ac (dB) | | 3.51 (−0.12) | 4.56 at pole 1 mix 4 (4.14 at pole 2 mix 4) | |
| DFE settling, dfe_settle (ps) | 33.2 (+1.8) | 45.6 (+3.1) | 42.5 (+2.7) | 25.3 (+1.1) |

Doubling the wires costs 0.08 to 0.15 dB of boost, 1 to 3 ps of DFE settling and 0.9 mV of eye at ss_hot (0.4 mV over the aperture), where training picked the same codes with both wire loads. At ss_cold it picked other codes with doubled wires (pole 1 mix 4 tap 15 margin 94, against pole 2 mix 4 tap 13 margin 88), and there the eye is 15.8 mV larger with doubled wires (14.0 mV over the aperture). With junction geometry the deserialiser delivered no word at the slow corners with doubled wires until clk_div8's decode and load flops were resized for their half-cycle paths (doc/failures/deser-wire2x-junctions.md, doc/clocks_and_deserialiser.md).

## CTLE (ctle_ac, schematic)

Bench ctle_ac (`benches/blocks/ctle_ac.sp`) runs `.ac` from the pads' differential voltage to the CTLE output at each of the 32 codes, with both DFE summers as load. The DC gain is taken at 100 MHz (S2). The row is the largest boost over the codes. The scan's code is the one that rx_ctrl picked at that corner on the model in the lane bench of the same run. The last row but one is characterisation's boost at that code, from the pads to the I summer's output, printed by the model bench as `scan_boost_db`.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| largest boost (dB) | ≥ 8, stretch ≥ 11 | 17.03 | 17.75 | 16.75 | 16.57 |
| its code (pole, mix) | | 1, 7 | 2, 7 | 1, 7 | 0, 7 |
| its DC gain / gain at 6.25 GHz (dB) | | −23.3 / −6.3 | −25.8 / −8.1 | −22.1 / −5.3 | −22.2 / −5.7 |
| scan's code (pole, mix) | | 0, 3 | 0, 3 | 2, 4 | 0, 4 |
| boost at the scan's code (dB) | | 3.42 | 3.63 | 4.14 | 5.28 |
| DC gain / gain at 6.25 GHz at the scan's code (dB) | | −9.5 / −6.0 | −11.6 / −7.9 | −10.5 / −6.4 | −10.9 / −5.6 |
| boost at the scan's code, pads to I summer (dB, model bench) | | 3.37 | 3.48 | 4.10 | 5.25 |
| input divider at 100 MHz (dB) / coupling corner (MHz) | | −9.28 / 0.86 | −9.23 / 0.69 | −9.23 / 0.68 | −9.35 / 1.11 |

Each high-pass unit of the summer carries 1.5 times a buffer unit's current, so the gain at 6.25 GHz rises with the mix code (at ss_hot from −8.3 dB at mix 0 to −7.2 dB at mix 7, pole 0) rather than staying put while the DC gain falls (doc/failures/ctle_summer-boost-from-dc-cut.md).

## DFE loop (dfe_settle, schematic)

Bench dfe_settle (`benches/blocks/dfe_settle.sp`, doc/dfe_settle.md) runs at a 2 ps maximum step and holds the whole dfe level with the slicers clocked through clk_buf and each tap driven by the other phase's SR latch. One slicer decides on 10 mV after about 150 mV of the opposite sign. The figure runs from its clock's 50 % crossing to the last entry of the other summer's output into ±10 % of the tap step, the worst of I to Q, Q to I and both polarities, at tap code 18. The lane trained codes 13 to 17 over the corners and wire loads in the CI run (17 at tt, 15 at ff_cold and at ss_cold with doubled wires, 13 at ss_hot with either wire load and at ss_cold), so 18 lies above every code trained there. The SR latch behind each slicer is driven from both StrongARM outputs at once, so both of its outputs move one gate after the StrongARM decides. With junction geometry the cross-coupled NAND latch it replaced took 45.2 ps from clock to SR output at ss_hot, over the 40 ps budget (doc/failures/sa_slicer-sr-latch-junctions.md). Doubled wires are in brackets.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| settling (ps) | ≤ 80 | 31.5 (33.2) | 42.5 (45.6) | 39.7 (42.5) | 24.2 (25.3) |
| at full-scale tap, code 31 (ps) | | 32.3 (34.2) | 43.8 (46.9) | 41.6 (44.6) | 24.8 (26.1) |
| slicer clock to SR output at 10 mV (ps) | 40 (budget) | 25.9 (27.7) | 36.1 (39.2) | 33.6 (36.3) | 19.7 (20.7) |
| tap step at code 18 (mV) | | 123.8 | 134.0 | 135.8 | 109.5 |
| slicer clock rise, 10–90 % (ps) | ≤ 15 (row slicer_clock_rise) | 10.0 (10.2) | 13.8 (14.0) | 11.1 (11.3) | 8.5 (8.5) |

## Slicer offset (slicer_mc, schematic)

Bench slicer_mc (`benches/slicer_mc.py`, doc/slicer_mc.md) draws `delvtrand` with σ = 20 mV/√nfin on every device of sa_slicer and slicer_trim for 40 fixed seeds. For each seed it finds the trim by offset_cal's own search (the sign at code 0, then five magnitude bits from the top) on the slicer's decisions with the input shorted, and measures the threshold left at that code. The threshold search steers by the StrongARM's regeneration time, and the latch is read again after the clock has fallen whenever the StrongARM is still unresolved at the read (doc/slicer_mc.md).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| offset after trim, worst of 40 seeds (mV) | ≤ 10 | 4.15 | 3.95 | 3.15 | 5.25 |
| its seed | | 26 | 26 | 8 | 33 |
| offset before trim, worst / σ (mV) | | 29.9 / 9.2 | 30.6 / 9.2 | 28.2 / 8.8 | 30.8 / 9.5 |
| mean trim step (mV/LSB) | | 2.99 | 3.17 | 2.70 | 3.24 |
| seeds on a saturated code | | 0 | 0 | 0 | 0 |

At tt, ss_hot and ff_cold the worst seed stays at code 0, because its offset is smaller than its own first trim step. At ss_cold the worst seed goes one step, from 7.05 mV before trim to 3.15 mV after it. The search stops at the last code before the threshold changes sign, so the residual can be up to one whole step. It then runs above the plan's LSB/2 + 2 mV, though inside the row.

## Margin DAC (margin_dac, schematic)

margin_dac moves slicer E's threshold by the 8-bit sign-and-magnitude code, −127 to 127 (margin[7] is the sign, high for a lower threshold). Each side of the slicer has its own cascode and seven binary-weighted bit cells of 1.6 µA units at tt, both sides switched by the same magnitude bits, so xp and xn carry the same devices at every code and the sign only chooses which side's units are biased. The unit comes from a local reference that follows the NMOS strength. The units return to vss through a 10-fin NMOS in triode, which compresses the large codes against the slicer's own expansion at large thresholds, and a bleed of about 20 µA on each side keeps the first steps in line with the rest. With 14 fins slicer E latched at the top codes of ss_hot (doc/failures/margin_dac-ss-hot-latched-top-codes.md). doc/margin_dac.md has the circuit and the reason for each choice.

Bench margin_dac (`benches/margin_dac.py`) finds slicer E's threshold at all 255 codes in one transient, with the trim at 0 and no mismatch. At ss_hot it also bisects slicer E's threshold at the top codes of both signs on the I DFE summer (112 to 127 and −112 to −127, twice each from different start codes), and the two step rows take the larger of the sweep's figure and the summer runs' (doc/margin_dac.md, Sign-off bench).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| threshold at 127 over code 0 (mV) | ≥ 80 | 116.2 | 173.3 | 111.9 | 107.3 |
| threshold at code 0 over −127 (mV) | ≥ 80 | 114.2 | 147.8 | 106.4 | 107.7 |
| largest step (mV) | ≤ 5 | 2.11 | 2.81 | 1.76 | 2.25 |
| largest departure from the mean step (mV) | ≤ 2 | 1.20 | 1.55 | 1.05 | 1.46 |
| mean step (mV/LSB) | | 0.91 | 1.26 | 0.86 | 0.85 |
| smallest step (mV) | | 0.35 | −0.22 | −0.19 | −0.61 |
| largest step / largest departure at the top codes on the I summer (mV) | | not run | 2.48 / 1.22 | not run | not run |
| largest difference between two summer runs at one code (mV) | | not run | 4.56 | not run | not run |
| adapted margin code in the lane (training on the model) | | 76 | 59 | 88 | 67 |
| slicer E's threshold at that code in the lane (mV) | | 91.5 | 82.8 | 90.2 | 83.8 |
| model's margin step at ±16 codes (mV/LSB) | | 1.78 | 1.81 | 1.56 | 1.83 |
| model's data level, code times that step (mV) | | 135 | 107 | 137 | 123 |

Every step row holds at the four corners, in the sweep and in the summer runs at ss_hot. The narrowest margin is the step error at ss_hot, 1.55 mV from −127 to −126 in the sweep against the row's 2 mV, where the slicer expands near the end codes, and 1.22 mV from 126 to 127 in the summer runs. At tt, ss_cold and ff_cold the largest step is the first, 0 to 1. A few steps run backwards at ss_hot, ss_cold and ff_cold. The largest is at ff_cold (−0.61 mV from −105 to −104), and it sets the step error there (doc/margin_dac.md). The two summer runs of one sign at ss_hot part by 4.56 mV at most, at code 127. With 14-fin degeneration, when slicer E latched at the top codes, the same runs were 13.9 mV apart (doc/margin_dac.md, Results). The unit is set by ss_hot, where slicer E's threshold moves most per microamp and grows fastest at large thresholds. A larger unit, which would widen the range at the other corners, broke the step rows there (doc/failures/margin_dac-switch-headroom.md), and the unit's reference hardly falls with temperature (doc/failures/margin_dac-reference-temperature.md).

The range falls short of the data level that the LMS loop parks slicer E on. The model takes the DAC as linear at its step near ±16 codes (the last row but one, from characterisation in the lane bench), while the DAC's steps shrink towards the end codes, so the model's data level is the adapted code times that step (the last row). Against 1.2 times that level the range is short at tt, ss_cold and ff_cold (114.2, 106.4 and 107.3 mV on the smaller side, against 162, 165 and 147 mV). In the transistor lane slicer E sits at the threshold of the adapted code (the row above the step), which is lower than the model's data level, and the lane's err comparison is made against that threshold. The project's own row margin_headroom, at least 15 % of the code range left beyond the adapted code, is met (31 to 54 % in this run), but the adapted code is the model's, so it overstates the transistors' headroom. The shortfall stands on signoff/pending as the project's own item margin_range, with three attempts on the unit. A unit current that falls about a third more than the NMOS strength from ss_cold to ss_hot is still open.

## Crossed corners (schematic, outside sign-off)

`make crossed-corners` runs each block's shortest bench once at the crossings that the locked corners leave out: ss at −10 °C with low passives, ff at 105 °C and 0.665 V with low and with high passives, and ss at 105 °C with low passives. On 2026-12-20 every bench finished at every crossing and every locked row held, so no crossing needed a row of its own. The table, with its runs, is doc/crossed_corners.md (generated, 2026-12-20). Those runs were made before junction geometry and the circuit changes of 2026-12-21, and they were not run again. The lane itself was not run at the crossings.

## Model

The statistical eye is taken at the trained codes, with the DFE tap's own waveform in time from characterisation, at the aggressor's worst skew over one UI (16 steps). Characterisation measures the tap's step at the other summer from the deciding slicer's clock crossing, through clk_buf and the SR latch, and the eye takes the first and third post-cursors from it at each sampling phase rather than a tap that is settled over the whole UI (doc/model.md). Its assumptions: random jitter 0.5 ps rms, dual-Dirac deterministic jitter 4 ps peak to peak, and the input noise that `.noise` gives at the corner and code, integrated from 10 MHz to 40 GHz at the DFE summer output. The error rate it gives is an estimate from those assumptions, not a measurement. Its eye height is the full vertical opening at 1e-12 on each rail, with no one-half weighting for the probability of a 1, read at the centre of the jittered eye, and it is negative when the eye is closed. The figures are the model bench's at the four corners and the lane bench's with doubled wires, from the CI run. The lane bench gave the same eye at the four corners.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot 2× wires | ss_cold 2× wires |
|---|---|---|---|---|---|---|---|
| eye width at 1e-12 (UI) | ≥ 0.35 | 0.635 | 0.601 | 0.556 | 0.628 | 0.598 | 0.652 |
| eye height at the centre at 1e-12 (mV) | | 152.0 | 111.4 | 139.2 | 150.3 | 109.9 | 177.1 |
| noise at the summer output (mV rms) | | 2.88 | 2.71 | 2.96 | 2.74 | 2.70 | 2.97 |
| noise referred to the pads at pole 0 mix 4 (mV rms) | | 4.50 | 6.35 | 4.36 | 3.84 | 6.44 | 4.41 |
| codes (pole, mix, tap, margin) | | 0, 3, 17, 76 | 0, 3, 13, 59 | 2, 4, 13, 88 | 0, 4, 15, 67 | 0, 3, 13, 59 | 1, 4, 15, 94 |

![Bathtub at tt](bathtub_tt.png)

The bathtub is the tt model at the trained codes of the lane bench in the CI run (`python -m model.stateye` on that run's parameters, as `make plots` calls it).

The model's front end is the `.ac` response from the pads to the DFE summer output at every code, scaled by its large-signal gain: the pulse responses of three codes through the channel at 800 mVppd fit a gain of 1 − a p² against the code's small-signal pulse peak p. The transistors still compress at 800 mVppd by more than the 5 % that the check of R1 allows (800/400 mVppd pulse ratio 1.81 to 1.96 over the corners in the table below). Four attempts on the summer did not close it without losing pulse peak or the output common-mode band, so it stays open on signoff/pending as out of reach (doc/failures/dfe_summer-large-signal-compression.md).

| Characterisation figure (model bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest boost, pads to I summer (dB) | 16.98 | 17.63 | 16.70 | 16.55 |
| its code (pole, mix) | 1, 7 | 2, 7 | 1, 7 | 0, 7 |
| its DC gain / gain at 6.25 GHz (dB) | −17.7 / −0.7 | −21.4 / −3.8 | −16.0 / +0.7 | −16.4 / +0.1 |
| boost and DC gain at pole 0 mix 4 (dB) | 5.4 / −5.8 | 5.7 / −9.0 | 5.0 / −4.2 | 5.2 / −5.0 |
| 800/400 mVppd pulse ratio at pole 0 mix 4, the largest boost, the least boost | 1.89, 1.94, 1.85 | 1.92, 1.96, 1.92 | 1.86, 1.92, 1.82 | 1.87, 1.91, 1.81 |
| tap step (mV/LSB) | 3.40 | 3.55 | 3.67 | 3.01 |
| tap waveform: 90 % of the step from the deciding clock crossing (ps) | 27.5 | 36.7 | 34.6 | 21.7 |
| tap waveform at one UI (share of the settled step) | 1.008 | 1.003 | 1.007 | 1.006 |
| trim step I / E (mV/LSB) | 2.74 / 2.62 | 2.68 / 2.68 | 2.37 / 2.32 | 2.93 / 2.71 |
| margin step at ±16 codes (mV/LSB) | 1.78 | 1.81 | 1.56 | 1.83 |
| characterisation / training / whole bench CPU s | 61 / 7.3 / 70 | 55 / 6.5 / 64 | 69 / 9.0 / 81 | 71 / 7.4 / 81 |

`bitsim`, the word-by-word model that the controller trains on, ran at 381,000 to 437,000 bits/s in four runs of `make bitsim-benchmark` on 2026-12-20 (20,000 words each, on a loaded machine). That was before it took the tap's waveform in time, and it was not run again.

## Channel (model)

The project's four-conductor RLGC model of a host trace and connector (`model/channel.py`, scikit-rf). The first two figures are printed by `python -m model.channel --figures` (2026-12-20); the SPICE form's comparison is from `tests/test_channel_spice.py`, which drives build/channel/channel.sp in ngspice and compares it with the scikit-rf pulse response on the same time axis, with no alignment. The channel has not changed since.

| Figure | Target | Model |
|---|---|---|
| Sdd21 at 6.25 GHz | −14 ± 0.3 dB | −14.00 dB |
| far-end crosstalk at 6.25 GHz | −28 ± 0.5 dB | −28.00 dB |
| SPICE form against the scikit-rf pulse response: peak time, largest waveform error | within 2 ps, 1 % of the peak | equal, 0.08 % (victim); equal, 0.30 % (crosstalk) |

Loss and crosstalk: doc/channel_loss.png.

## Blocks (schematic, block benches outside sign-off)

Each figure names its deck under `benches/blocks/`, run with `scripts/run_deck.sh DECK CORNER` (or, where marked, a Python bench), on the date given. These are the designers' block benches behind the sign-off benches above. The runs of 2026-12-20 were made before junction geometry and the circuit changes of 2026-12-21, and they were not run again.

| Figure | Deck, corner | Value |
|---|---|---|
| DFE summer: tap feedback edge to 90 % of the tap step, largest code (2026-12-20, before junction geometry) | dfe_summer_settle.sp, tt / ss_hot | 3.6 ps / 4.1 ps |
| slicer clock to output at 10 mV after a large opposite bit, worst of both polarities, with junctions and the direct-drive SR latch (2026-12-21) | sa_slicer_tcq.sp, tt / ss_hot (the deck's own clock buffer, 11.9 / 16.2 ps edges) | 32.4 ps / 45.5 ps |
| slicer clock rise at its real load, slower of I and IB (2026-12-20, before junction geometry) | clk_buf.sp, ss_hot / ss_hot with doubled wires | 12.3 ps / 12.5 ps |
| deserialiser: bit errors, and ld_i's and ld_q's rise before their loading edges, with junctions and the resized clk_div8 (2026-12-21) | deser_word.py, every corner and both wire loads | 0 of 264, at least 130.6 ps (ld_i) and 123.6 ps (ld_q) |

doc/clocks_and_deserialiser.md has the clock buffer and deserialiser figures at every corner and wire load. clk_div8's Johnson counter now decodes state 0000 through a NOR with 4-fin series pull-ups, and its load flop and the outputs of flops a and e are wider than minimum, because with junction capacitance and doubled wires the decode missed the load flop's half-cycle window at ss_hot and ss_cold and ld_i never rose (doc/failures/deser-wire2x-junctions.md).

## Controller (RTL and routed layout)

rx_ctrl (doc/controller.md) registers the lane's word and err bits before any logic uses them and runs every loop on word_clk. Its margin code is 8 bits of sign and magnitude: dfe_lms stops at ±127, margin_scan steps to ±127 and keeps the vertical margin as 0 to 254, and register 7 holds the whole byte (doc/failures/rx_ctrl-margin-end-code.md). The bench logic_bench closes its loops in cocotb on Icarus around the model built from a characterisation at tt (tests/cases/params_tt.json, regenerated by `make params-tt`), and logic_reset drives random inputs through reset in Icarus, then runs one whole training without register writes, and looks for unknown outputs. `make rtl` fails on any flop without an asynchronous reset, checked on the netlist after proc and after synthesis. The flow figures are from the bench logic_flow, which runs `flow/run.sh`, the stock OpenROAD flow on asap7 on one thread, and reads the flow's own reports on the routed layout with OpenRCX parasitics and the kit's NLDM Liberty (doc/flow.md). The bench first runs the flow to the floorplan and stops there if setup already fails with ideal clocks and no wires, which the clean controller does not (74 ps of slack at the slow corner there). Detailed placement keeps one free site beside every cell, which cut the router's pin access from about 90 to 23 CPU s for 2 % more wire. All from the CI run.

| Figure | Limit | Value | Source |
|---|---|---|---|
| controller bench: failing cases / cases | 0 / ≥ 6 | 0 / 13 | RTL in Icarus around the model |
| unknown outputs after reset | 0 | 0 in 51,137 cycles (512 of random inputs, then one whole training of 50,368 words) | RTL in Icarus |
| word clock period read back from the final SDC | 1.28 ns (row flow_period, the project's own) | 1.2800 ns | routed layout |
| setup slack, slow corner (SS, 0.63 V, 100 °C), 5 % derate | ≥ 0 | 0.035 ns | routed layout |
| hold slack, slow corner | ≥ 0 | 0.024 ns | routed layout |
| setup slack, fast corner (FF, 0.77 V, 25 °C), 5 % derate | ≥ 0 | 0.281 ns | routed layout |
| hold slack, fast corner | ≥ 0 | 0.019 ns | routed layout |
| violations after detailed routing (final DRC report's markers) | 0 | 0 | routed layout |
| max slew / max capacitance violations | | 0 / 0 | routed layout |
| max fanout / antenna violations (neither the Liberty nor the SDC sets a max fanout, and the tech LEF has no antenna rules) | | 0 / 0 | routed layout |
| Liberty files read, slow / fast corner | | 5 / 5 (the kit's RVT NLDM SS and FF files) | routed layout |
| derate applied, early and late | ≥ 5 % | 5 % | routed layout |
| core area / cell area | | 967 µm² / 472 µm² | routed layout |
| cells without fill / flops | | 4017 / 372 | routed layout |
| word clock | | 781.25 MHz (1280 ps) | |

![Routed controller](controller_layout.png)

The picture is the routed controller that the bench logic_flow made at 2dd4690 (`signoff sim signoff/rx_lane.toml logic_flow --corner tt`, 2026-12-21, with the placement padding above, the same flow settings as the CI run), drawn with the platform's layer properties by `benches/plot_layout.py` (doc/flow.md). Setup at the slow corner closes with 35 ps in the CI run (doc/flow.md has the paths).

## Long transistor run (schematic, outside CI)

`make lane-long` runs the lane bench at tt for 1104 UI at a 1 ps step, on the codes it trains at that corner (doc/lane_long.md). It was last run on 2026-12-20 (21:20 to 23:10 UTC, with the options of that target and the leaves and controller of commit 2e4eaa2), before junction geometry and the circuit changes of 2026-12-21, and it was not run again. That run compared 1040 bits, 8.2 PRBS7 periods, with 0 bit errors and 0 err errors. Its eye height was 202.5 mV (worse of I and Q) and 166.6 mV over the aperture, in 5685 s of ngspice CPU. 1040 correct bits bound the error rate to about 3e-3 at 95 % confidence and no lower; the error rate at 1e-12 is the model's estimate above.

## Faults

Each fault is a patch that signoff applies to a copy of the project, which must then fail its row. In a whole run the faults follow the rows. In the CI run named above the faults check caught all four that CI plants (4 of 4 items passed, 259 s). fault_logic failed 2 of logic_bench's cases. fault_circuit_model gave an eye width of 0 UI at tt, ss_hot and ff_cold and 0.270 UI at ss_cold, where the weakened summer keeps the most gain, so the row fails at all four corners. fault_circuit cut the largest boost to 6.64 dB at tt, 8.14 dB at ss_hot, 6.95 dB at ss_cold and 5.62 dB at ff_cold, so ctle_ac fails the row at three corners. fault_layout gave a setup slack of −0.3535 ns at the slow corner after the floorplan, where the bench stopped the flow, in 36 CPU s of flow. fault_margin_dac is planted only by `signoff run --release`, because its faulted search takes up to 28 minutes at ss_hot (doc/margin_dac.md, Fault), so the CI run did not run it.

| Fault | Slip | Row it fails |
|---|---|---|
| fault_logic | the sign of the previous bit swapped in dfe_lms's tap step | logic_bench |
| fault_circuit_model | the DFE summer's degeneration entered as 20k instead of 20 Ω | eye_width (model) |
| fault_circuit | the CTLE's series capacitors C1 and C2 in ctle_hpf entered as 2 fF instead of 20 fF | ctle_boost |
| fault_margin_dac (release only) | margin_dac's bit-5 unit on the xn side entered as 23 fins instead of 32 | margin_step_error |
| fault_layout | the empty `ADDER_MAP_FILE` assignment of flow/config.mk removed as a leftover, so synthesis maps the adders onto ripple chains of the kit's adder cells | flow_setup_slow |

## CI time

The CI run of 0582585 took 1372 s of wall time on eight cores and 5906 CPU s in all, as `.ci/run` printed it from the shell's own count of everything it ran (user 5799 s, sys 108 s). The budget is 10,000 CPU s, so that CI also fits a machine of two cores inside its 120 minutes, where signoff runs two jobs at a time. The table gives each bench's CPU a run in that CI run. Where the bench prints its own CPU (the lane, model, slicer_mc, margin_dac and logic benches), the figure is the bench's. The flow's figure is the sum of the CPU lines of the flow's own stage logs. For ctle_ac, dfe_settle and logic_reset, which print none, it is the wall time of the run, one single-threaded process, so it is an upper bound. The wall times are read from the times of each run's command and log files in the run folder. Every bench shared the eight cores with seven others, and such a run charges a bench more CPU than the same bench alone.

| Bench | runs | CPU s a run | budget a run | wall in the spec check (s) |
|---|---|---|---|---|
| lane: characterisation and training / slicer E's threshold / transistor lane | 6 | 64 to 84 / 3.2 to 4.4 / 204 to 284, 274 to 372 in all | 620 | 270 to 468 |
| model: characterisation, training and model | 4 | 64 to 81 | 150 | 58 to 68 |
| margin_dac: sweep / summer runs | 4 / 1 | sweep 229, 272, 229 and 284 at ff_cold, ss_hot, ss_cold and tt; summer runs 615 at ss_hot | 300 for the sweep | 310 to 376 |
| slicer_mc | 4 | 118 to 143 | 200 | 126 to 158 |
| dfe_settle | 8 | at most 47 (27 to 29 with doubled wires) | 70 | 27 to 47 |
| ctle_ac | 8 | at most 7 | 15 | 4 to 7 |
| logic_bench / logic_reset | 1 | 31 / at most 2 | 200 | 41 / 2 |
| logic_flow | 1 | 585 | 900 | 616 |
| faults (four model runs under fault_circuit_model, 99 to 123 each; fault_logic 31; fault_layout 36 of flow; fault_circuit, four ctle_ac runs) | 1 | about 540 | 1,000 | 259 for the check |
| unit tests beside the sign-off | 1 | 115 s of wall (pytest's count) | 300 with the set-up | |

The same checks restricted to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone of 235d581, whose benches are those of 76a0689, 2026-12-22, signoff running two jobs at a time) took 2673 s (44.6 minutes) of wall time and printed `ci: CPU 5278 s`, with the same verdict and 4 of 4 faults caught, so CI lands on the smallest machine with most of its 120 minutes to spare. It was not repeated with the margin DAC's summer runs, which added 615 CPU s at ss_hot in the run of 0582585.

Two clean-clone runs of `.ci/run` on eight cores on 2026-12-22 between 76a0689 and 0582585, with the benches of 76a0689 and four more rows read from the same runs, printed `ci: CPU 5185 s` (7140e06, 1256 s of wall time) and `ci: CPU 6225 s` (ee3f905, 1409 s). Those two and 76a0689 did the same work, and in ee3f905 every bench took about a fifth more CPU (margin_dac 302 to 386 CPU s a run, the lanes' ngspice 238 to 346), so the machine's load moves the whole by about a fifth from run to run. The run of 0582585 adds the summer runs of margin_dac at ss_hot to that work.

In the run of 0582585 the margin_dac sweep stayed inside its line of the budget at every corner (229 to 284 CPU s), but at ss_hot the summer runs added 615 CPU s to the sweep's 272, so the bench charged 887 CPU s there, about three times that line. The whole run took 59 % of the budget. margin_dac at ss_hot had run 6 s over its line in the run of 76a0689 and 86 s over it in the run of ee3f905. The bench's CPU is in loading the transistors (doc/margin_dac.md, CPU), and no search or step change that kept every threshold within 0.1 mV saved more than a tenth of it. The spec check ended with logic_flow (469 to 1085 s), which the locked row order starts after the block benches, and the doubled-wire lanes ran from 469 to 750 s. The machine's load shifts these figures a good deal. The CI run of 9b840f8 charged 16,051 CPU s, and its lanes 621 to 838 CPU s of ngspice each, while the same lane decks (PWL V sources) took 245 to 334 CPU s on 2026-12-21 and 2026-12-22 beside other runs on this machine (doc/lane_step.md), so part of the fall from that run to this one is the load, not the benches.

## Open items and what is not characterised

signoff/pending lists what is open, and it holds six items. The four locked rows of the timing-margin scan are not built yet: pi_step, pi_monotonic and pi_inl need slicer E's phase interpolator and its bench pi_phase, and timing_agreement needs the controller's timing scan, the model's timing bathtub and the lane's horizontal opening, so a run has no figure for them. Two of the project's own items, which signoff does not judge, stay open with their attempts: the 800/400 mVppd pulse ratio of characterisation (large_signal_ratio) and the margin DAC's range against the data level (margin_range, above). Every fault is off the list, so each must be caught in a whole run.

The lane has not been run at the crossed corners (the blocks' benches were, before junction geometry), nor with mismatch (slicer_mc covers the slicers' offsets).
