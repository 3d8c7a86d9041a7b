# ctle_input: baseline above 1 mV at the first compared bit

The review's check of R3 asks for the CTLE input's differential baseline to stay under 1 mV at the first compared bit. The lane reads 1.83 mV at tt, 1.66 mV at ss_hot and at ss_cold, and 2.08 mV at ff_cold (`ctle_in_mean_mv`, signoff run of 2026-12-20, schematic, with the summer of doc/failures/ctle_summer-boost-from-dc-cut.md).

That figure is the midpoint between the mean input on sent ones and on sent zeros over one PRBS7 period. With ISI, the midpoint also carries the sum of the other cursors divided by 126, because over a period the bits before a zero sum to one more than those before a one. The lane now also fits the input samples to a constant plus 43 cursors of the sent bits (`ctle_in_offset_mv`). The constant term is 1.49 mV at tt, 1.33 mV at ss_hot, 1.35 mV at ss_cold and 1.66 mV at ff_cold, so the ISI accounts for only 0.3 to 0.4 mV of the midpoint.

The rest is baseline wander. The coupling network is a first-order high-pass at 3.47 MHz (τ = 45.9 ns), and the lane starts from rest. The input therefore carries the low-pass of the pattern's running disparity, about 139 mV × UI / τ, or 0.24 mV for each bit of disparity. At ss_hot the running sum of the sent levels averages −9.3 bits over the compared bits. A first-order low-pass of the sent levels at that corner gives 1.9 mV of mean wander. We computed this from the run's lane.json with numpy, as a check outside the benches, and it matches the sign and size of the fitted constant.

The wander belongs to AC coupling with PRBS7, not to the start-up that R3 was about (hundreds of millivolts from a charged capacitor). To halve it, the coupling corner would have to fall to 1.7 MHz, which means twice the coupling capacitance, and start-up from rest would take twice as long (P1). We have not done that. The row stays in signoff/pending with the figures above. The eye heights and bit counts of the lane include the wander, which is about 1 % of the 139 mV swing at the input.

## Attempts

We tried three changes to the coupling network. Each was measured with a deck of the front end alone, `benches/blocks/ctle_input_wander.sp`: the lane's transmitters and channel, rx_term, bias_gen, ctle_input, ctle_hpf, ctle_buffer and ctle_summer at the lane's codes, 20 fF on each summer output, and ideal clocks at the lane's own slicer clock crossings. At a 2 ps maximum step it costs about 45 CPU s a case against 1400 s for a lane run. The deck runs the leaf as built (case 0) and then each attempt (cases 1 to 3) by altering the element values in one ngspice session, and it writes the cin table of each case. The figures come from `ctle_input_baseline` and `ctle_input_offset` of benches/measure.py on those tables, with the lane run's lane.json of the same corner as the run description, so they are the lane's `ctle_in_mean_mv` and `ctle_in_offset_mv`.

```
RUN_DIR=$PWD/build/runs/baseline_err-wander-tt scripts/run_deck.sh benches/blocks/ctle_input_wander.sp tt
.venv/bin/python -c "import sys; from benches.measure import *; run = read_run(sys.argv[2]); table = read_table(sys.argv[1]); print(ctle_input_baseline(table, run), ctle_input_offset(table, run))" \
    build/runs/baseline_err-wander-tt/wander_case2 build/signoff/rx_lane/spec/lane/tt/lane.json
```

The deck is written for tt. At ff_cold we ran a copy with the lane's ff_cold codes and clock crossings (`.param pole=0 mix=4 clock_i_delay=4.921p clock_ib_delay=84.904p`), the ff_cold header and the ff_cold lane.json. The aggressor keeps its tt skew, which moves no DC. All runs are schematic, made on 2026-12-20.

The deck reproduces the lane's fitted offset as built within 0.04 mV. Its midpoint reads about 0.2 mV below the lane's. We have not traced that difference. The lane's cin also sees the DFE and slicers through the CTLE's stages, which the deck's 20 fF loads leave out. We therefore expect a lane run to read about 0.2 mV above the deck's midpoint.

| Case | tt, lane | tt, deck | ff_cold, lane | ff_cold, deck |
|---|---|---|---|---|
| as built, `ctle_in_mean_mv` | 1.83 | 1.63 | 2.08 | 1.90 |
| as built, `ctle_in_offset_mv` | 1.49 | 1.49 | 1.66 | 1.70 |

### Attempt 1: twice the coupling and shunt capacitance

C1 and C2 go from 80 to 160 fF and C3 and C4 from 125 to 250 fF, so the divider ratio stays nearly the same and the corner falls to 1.84 MHz. Scaling the wander of 1.49 mV (tt) and 1.70 mV (ff_cold) with the corner, we expected 0.79 and 0.90 mV.

### Attempt 2: four times the bias resistance

R1 and R2 go from 200 kΩ to 800 kΩ with the capacitors unchanged, so the corner falls to about 0.87 MHz (τ = 184 ns). We expected a quarter of the wander, 0.37 mV at tt and 0.42 mV at ff_cold.

### Attempt 3: a resistive divider beside the capacitive one

A resistor from each pad to its CTLE input (in the deck, from rxp to cinp, past the 190 Ω series switch) makes the input network a compensated divider, as in a scope probe. With 374 kΩ, that is 1.87 times the bias resistor, the resistive ratio matches the capacitive one (the shunt side holds 149.5 fF, from the 45.9 ns corner less the 80 fF series capacitor). The network then passes DC with the same −9.2 dB, so the pattern's running disparity has nothing to charge and we expected no wander beyond the mismatch of the two ratios. The same resistors also pass the pad's common mode of 0.35 V, which pulls the CTLE input below vcm_in by about (vcm_in − 0.35 V) × 200 k / 574 k, or 70 mV at tt and 88 mV at ff_cold.

### Results

| Case | tt `ctle_in_mean_mv` | tt `ctle_in_offset_mv` | ff_cold `ctle_in_mean_mv` | ff_cold `ctle_in_offset_mv` | CM error at cin (mV, tt / ff_cold) |
|---|---|---|---|---|---|
| as built | 1.63 | 1.49 | 1.90 | 1.70 | 0.0 / 0.0 |
| attempt 1, 2 × C | 0.87 | 0.84 | 1.06 | 1.01 | 0.1 / 0.0 |
| attempt 2, 4 × R | 0.30 | 0.30 | 0.39 | 0.40 | 0.0 / 0.0 |
| attempt 3, resistive path | −0.20 | −0.18 | −0.22 | −0.18 | −66.6 / −84.3 |

The CM error here is the mean of (cinp + cinn)/2 − vcm_in over the compared bits in the deck. The lane bench's own `ctle_in_cm_error_mv` needs the summer columns and is not available from this deck.

### Costs

The gains below come from `benches/blocks/ctle_ac.sp` at tt with the leaf replaced, next to the same run with the leaf as built (divider and DC gain at 100 MHz, boost at 6.25 GHz over 100 MHz).

| Case | divider (dB) | DC gain, mix 3 (dB) | boost, mix 3 / mix 4 (dB) | largest boost (dB) | coupling corner |
|---|---|---|---|---|---|
| as built | −9.16 | −9.34 | 4.02 / 6.15 | 17.51 | 3.47 MHz |
| attempt 1 | −8.68 | −8.86 | 3.73 / 5.86 | 17.26 | 1.84 MHz |
| attempt 2 | −9.15 | −9.33 | 4.01 / 6.14 | 17.50 | below the bench's 1 MHz sweep |
| attempt 3 | −9.15 | −9.41 | 3.98 / 6.12 | 17.48 | none (DC coupled) |

Attempt 1 doubles the load that the coupling network hangs on each pad, from about 52 fF (80 fF in series with the shunt) to about 101 fF, so the pad sees 251 fF instead of 202 fF. From the first-order formula for a 50 Ω termination driven from 50 Ω (not simulated), |S11| at 6.25 GHz rises from −14.2 dB to −12.4 dB. The divider also loses 0.5 dB of attenuation because the CTLE's own load is now a smaller share of the shunt. Start-up from rest takes twice as long.

Attempt 2 leaves the pad, the divider and the boost as they were. Its cost is start-up from rest. The coupled nodes charge to vcm_in with τ = 184 ns instead of 46 ns, so by the first-order exponential (not simulated) they come within 10 mV of vcm_in about 0.72 µs after the supply instead of 0.18 µs. offset_cal runs with cal_en set, which shorts cin to vcm_in behind open series switches, so only the scan that follows can see the slower start, and its first code alone takes 1088 words (1.4 µs). The lane bench starts these nodes at their corner value and does not see the change. A drawn resistor would take four times the area. Gate leakage at cin is of the order of 0.1 pA (the operating point of a 14-fin input device at ff_cold), or 0.1 µV across 800 kΩ.

Attempt 3 removes the wander but puts the CTLE input 67 to 84 mV below its common mode, against the 10 mV that the lane checks. The error follows the far end's common mode, which an AC-coupled receiver is meant to ignore. It would need a common-mode loop or a reference that tracks the pads.

### Lane runs

We ran attempt 2 in the lane at ff_cold, the worst corner as built, and at ss_cold with doubled wires, together with the summer change of attempt 3 in doc/failures/lane-err-kickback-aperture.md, which does not touch the input network. The lane bench replaced the two leaves through `--leaves` (the commands are in that note). Characterisation and training used the built leaves and picked the same codes as the signoff run.

| Run (schematic, 2026-12-20) | `ctle_in_mean_mv` | `ctle_in_offset_mv` | `ctle_in_cm_error_mv` |
|---|---|---|---|
| ff_cold, signoff run, as built | 2.08 | 1.66 | −4.97 |
| ff_cold, attempt 2 | 0.64 | 0.44 | −5.51 |
| ss_cold with doubled wires, signoff run, as built | 1.66 | 1.34 | −4.58 |
| ss_cold with doubled wires, attempt 2 | 0.54 | 0.33 | −4.89 |

The lane's midpoint at ff_cold sits 0.25 mV above the deck's, close to the 0.2 mV we allowed for. Both runs carried 160 bits without error.

## Outcome

Attempt 2 meets the aim. In the deck it reads 0.30 mV at tt and 0.39 mV at ff_cold, and the lane reads 0.64 mV at ff_cold and 0.54 mV at ss_cold with doubled wires, against 2.08 and 1.66 mV as built. It costs nothing in gain, boost or pad load. R1 and R2 of xschem/leaves/ctle_input.sch are now 800 kΩ, and ctle_ac's sweep starts at 100 kHz so that it still finds the coupling corner. In the release run of 2026-12-20 (`signoff run signoff/rx_lane.toml --release`, schematic) the lane read `ctle_in_mean_mv` 0.52 to 0.64 mV over the four corners and both wire loads, and ctle_ac put the coupling corner at 0.69 to 1.13 MHz with the largest boost unchanged (17.30 to 18.35 dB). Attempt 1 falls short at ff_cold (1.06 mV in the deck) and costs pad return loss. Attempt 3 fails the common-mode check.
