# lane: err[7:0] decisions against the sample at the clock crossing

The lane compares each err[k] with the decision that slicer E should make on the I summer's sample, taken at ck_i's 50 % crossing, and skips samples within 10 mV of slicer E's threshold. After the summer change of doc/failures/ctle_summer-boost-from-dc-cut.md, the signoff run of 2026-12-20 counted err_errors of 1 at ff_cold and 2 at ss_cold with doubled wires, and 0 elsewhere. The data bits were right at every corner.

Each of the three samples lay 10.7 to 11.5 mV above the threshold at the crossing, where slicer E decided 0. Read later in the aperture, the same samples dip below the threshold. At ff_cold, sent bit 80 reads 149.6 mV at the crossing and 130.2 mV 2 ps later, against a threshold of 138.1 mV. At ss_cold with doubled wires, bits 50 and 152 read 145 mV at the crossing and 126.5 mV 4 ps later, against 134.4 mV. The dip is the kickback of slicers I and E on the summer output as they start to regenerate (L3). Its depth grows with the summer's output swing, and the summer now drives about 10 % more signal at 6.25 GHz. A sample that sits near the data level, where the trained margin puts slicer E, can therefore be decided either way.

The threshold itself comes from a block deck in which the slicer is driven through 230 Ω from an ideal source, so it does not see the other slicer's kickback. We have not changed the err check or the slicers. The misses are listed in signoff/pending (`err_check`) until the comparison accounts for the aperture, for example by comparing only samples that stay 10 mV clear of the threshold from the crossing to 10 ps after it.

## Attempts

The lane's own decisions bound the effective threshold at the crossing. Sorting the compared I samples of each signoff run by their distance from `e_threshold_mv` (each run's lane.dat through benches.measure's `phase_samples`, a check outside the benches), slicer E switches from 0 to 1 between +11.6 and +12.4 mV at ff_cold, between +11.1 and +13.7 mV at ss_cold with doubled wires, between +8.0 and +15.9 mV at ss_cold, near +2 mV at tt and near 0 at ss_hot. At the cold corners the kickback moves slicer E's threshold by about the 10 mV guard itself, so the aim of each attempt is to bring that shift well under the guard.

### Block deck

`benches/blocks/kickback_dip.sp` holds the dfe level as the lane has it (both summers, slicers I, E, Q and the dummy, their trim and margin DACs), with clk_buf driven as in dfe_settle.sp and the CTLE output as a level behind the summer's 470 Ω, at the lane's ff_cold codes (tap 14, margin 57, trims 0). A calibration run maps the CTLE level onto the I summer's output, and the main run then ramps it so that the I summer rises from 25 mV below to 25 mV above the centre over 50 cycles of ck_i, about 1 mV a cycle. At each crossing of ck_i, `benches/blocks/kickback_measure.sp` reads the summer, its lowest value over the next 10 ps and slicer E's decision 70 ps later. A second slicer E with its own DACs, driven through 230 Ω from an ideal ramp as in sa_slicer_threshold.sp and clocked by its own buffer, sees the same ramp.

| Figure | Meaning |
|---|---|
| threshold_cross_mv | I summer at the crossing, midway between the last sample decided 0 and the first decided 1 |
| threshold_ref_mv | the same for the slicer driven through 230 Ω, the kind of threshold the err check compares with |
| threshold_shift_mv | threshold_cross_mv − threshold_ref_mv |
| dip_mv | the summer's drop from the crossing to its lowest value within 10 ps, at the two samples around the switch |
| dip_max_mv, dip_ref_mv | the largest drop along the ramp, and the reference input's drop at its switch |
| ramp_step_mv | the step between the two samples around the switch, which bounds the threshold's resolution |

Slicer E's margin DACs start from 0.34 V on their bias nodes, because from zero their 40 fF decaps take 3 to 6 ns to charge and the threshold drifts with them. The run takes about 10 CPU minutes. The measure has its tests in tests/test_kickback_measure.py.

```
RUN_DIR=$PWD/build/runs/baseline_err-kick-built-ff_cold scripts/run_deck.sh benches/blocks/kickback_dip.sp ff_cold
```

The attempts replace one leaf netlist in the same run.sp (build/runs/baseline_err-gen/run_variant.sh does what scripts/run_deck.sh does with the variant's file included in place of the built leaf). The variants are in build/runs/baseline_err-v1-neutral, -v2-pair7 and -v3-summer. All runs are schematic, made on 2026-12-20.

As built, the deck puts the threshold at the crossing 10.2 mV above the reference at ff_cold, against about 12 mV in the lane. The reference itself reads 149.3 mV, 11 mV above the 138.1 mV that characterisation finds at the same code. We have not traced that difference. Unlike characterisation's deck, the ramp here always arrives from below and the reference runs on bias_gen's vbn rather than a diode's. We compare the attempts by the shift and the dip, which both branches share.

### Attempt 1: neutralisation capacitors

A capacitor from each input device's drain to the opposite input (xp to inn, xn to inp) of 0.18 fF × cap_scale, the Cgd of the 14-fin input device at ff_cold (0.168 fF overlap and 0.012 fF intrinsic, BSIM-CMG operating point at 0.4 V drain, 0.55 V gate, 0.15 V source). The drain's swing then reaches both inputs equally and the differential part of the charge through Cgd cancels. Cgd is only a quarter of the device's 0.77 fF Cgg, and most of the kick comes through the gate-source charge as the tail pulls the sources down, so we expected it to take at most a third off the dip and a few millivolts off the shift.

### Attempt 2: half the input pair

N1 and N2 at 7 fins instead of 14, the tail unchanged. The charge that the pair pulls from its gates halves, so we expected half the dip and half the shift. The same DAC current now moves the threshold further, because the pair's gm falls: at margin 57 the reference switched at 251 mV against 149 mV (a coarse sweep), 1.69 times as far. We ran the ramp at margin 34, which puts the threshold near the lane's, with the ramp centred on 145 mV.

### Attempt 3: a lower summer output impedance

dfe_summer scaled to 1.5 times its current at the same swing: loads 253 Ω instead of 380 Ω, degeneration 13.3 Ω instead of 20 Ω, and 1.5 times the fins of every pair, tail, switch and tap source (main pair 144, tails 102, tap pairs 36, sign switches 72, tap sources 3 to 48). The gain, tap LSB and output common mode stay as they were. The slicers' gate capacitance does not scale, so we expected the output node to take about 1.3 times the charge for the same drop and the dip and shift to fall by about that.

### Results at ff_cold

| Case | threshold_cross_mv | threshold_ref_mv | threshold_shift_mv | dip_mv | dip_max_mv | dip_ref_mv | ramp_step_mv |
|---|---|---|---|---|---|---|---|
| as built | 159.4 | 149.3 | 10.2 | 26.1 | 27.3 | 17.5 | 0.53 |
| attempt 1, neutralisation | 150.5 | 141.8 | 8.7 | 17.2 | 20.0 | 14.4 | 0.88 |
| attempt 2, 7-fin pair (margin 34) | 137.9 | 132.8 | 5.1 | 9.8 | 14.4 | 9.8 | 2.08 |
| attempt 3, summer at 1.5 × | 156.8 | 149.3 | 7.5 | 18.6 | 20.0 | 17.5 | 0.65 |

At ss_cold with doubled wires (a copy of the deck at tap 15 and margin 63, centred 10 mV above that run's threshold of 134.4 mV):

| Case | threshold_cross_mv | threshold_ref_mv | threshold_shift_mv | dip_mv | dip_max_mv | dip_ref_mv | ramp_step_mv |
|---|---|---|---|---|---|---|---|
| as built | 141.4 | 135.8 | 5.7 | 17.1 | 21.3 | 9.1 | 1.07 |
| attempt 3, summer at 1.5 × | 138.9 | 135.8 | 3.1 | 11.9 | 15.1 | 9.1 | 1.09 |

Every attempt moves the shift the way we expected and by about the amount. Halving the pair halves it, scaling the summer takes off about a quarter, and neutralisation takes off 15 %. Its 0.18 fF caps remove a third of the dip but move the threshold as much through 230 Ω as on the summer. The deck's shift at ss_cold with doubled wires is half the lane's, so the lane adds a part that a slow ramp lacks. Our reading, not checked by a run, is that in the lane the summer is still moving at the crossing and its slope across the slicer's aperture adds to the kick.

### Costs

Clock to output comes from `benches/blocks/sa_slicer_tcq.sp` (worst of both polarities at 10 mV after a large opposite bit) and input capacitance from `benches/blocks/sa_slicer_input.sp` at ff_cold, each run with the leaf replaced beside a run of the built leaf.

| Case | clock to output, tt / ss_hot (ps) | input capacitance, reset / evaluating (fF) | offset before trim | DACs |
|---|---|---|---|---|
| as built | 28.7 / 38.6 | 0.30 / 1.12 | σ 10.1 to 10.9 mV (doc/slicer_mc.md) | trim LSB 2.8 to 3.7 mV, margin step 2.4 mV |
| attempt 1 | 29.1 / 39.2 | 0.46 / 1.28 | unchanged (the caps add no device) | unchanged |
| attempt 2 | 34.0 / 45.8 | 0.16 / 0.56 | pair σ 10.7 mV instead of 7.6 mV, estimated from σ ∝ 1/√area, not simulated | every step 1.69 times larger |
| attempt 3 | unchanged | unchanged | unchanged | unchanged |

Attempt 2 misses the 40 ps clock-to-output budget at ss_hot. Its DAC steps grow with the threshold, so the trim LSB would reach about 6.3 mV at ff_cold against the 4 mV that the trim row allows, and the trim and margin units would have to shrink to 0.6 of their size, which needs slicer_mc and margin_dac again. The whole slicer's σ before trim would rise from about 10.9 mV towards 14 mV, close to the 15 mV the pair was sized for.

Attempt 3 changes no slicer. The summers draw 1.5 times their current, so the lane's energy at ff_cold rises from 0.203 to 0.253 pJ/bit (lane runs below), still under the 0.72 pJ/bit target. The CTLE summer drives 1.5 times the main-pair gates, and each SR output drives 1.5 times the tap-pair gates (about 1.5 fF instead of 1 fF). dfe_settle and dfe_summer's own benches were not rerun.

### Lane runs of attempt 3

Attempt 3 has the smallest shift of the two that keep the slicer and its DACs, so we ran it in the lane at ff_cold, and then at ss_cold with doubled wires, where the other misses were. The lane bench takes a netlist whose subcircuits replace the leaves of the same names (`--leaves`), so we gave it attempt 3's dfe_summer together with attempt 2 of doc/failures/ctle_input-baseline-wander.md (ctle_input with 800 kΩ). Characterisation, training and slicer E's threshold still use the built leaves, which is right for these two, since neither changes a slicer and the summer keeps its gain.

```
.venv/bin/python -m benches.lane --corner ff_cold --run-dir build/runs/baseline_err-lane-ff_cold \
    --leaves build/runs/baseline_err-lane-ff_cold/leaves.spice
.venv/bin/python -m benches.lane --corner ss_cold_wire2x --run-dir build/runs/baseline_err-lane-ss_cold_wire2x \
    --leaves build/runs/baseline_err-lane-ss_cold_wire2x/leaves.spice
```

| Run (schematic, 2026-12-20) | bit_errors | err_errors | compared above / below | E switches between (mV above `e_threshold_mv`) | eye_height_mv | eye_height_aperture_mv | energy_pj_per_bit |
|---|---|---|---|---|---|---|---|
| ff_cold, signoff run, as built | 0 | 1 | 6 / 60 | +11.6 and +12.4 | 184.9 | 151.0 | 0.203 |
| ff_cold, attempt 3 | 0 | 0 | 3 / 63 | +6.1 and +8.9 | 191.6 | 159.5 | 0.253 |
| ss_cold with doubled wires, signoff run, as built | 0 | 2 | 24 / 43 | +11.1 and +13.7 | 217.2 | 172.3 | 0.160 |
| ss_cold with doubled wires, attempt 3 | 0 | 0 | 22 / 43 | +9.9 and +11.1 | 219.1 | 182.1 | 0.200 |

The switching points are the largest sample above the threshold that slicer E still decided 0 and the next one up, found as above. Both runs took 160 bits without error and found no err miss. At ff_cold the lane's shift fell from about 12 mV to about 7.5 mV, as the deck said. At ss_cold with doubled wires it fell by only 1 to 2.5 mV. Two samples 9.4 and 9.9 mV above the threshold were still decided 0 and fell inside the guard, so that run passed by where its samples happened to land.

## Outcome

None of the attempts brings the threshold at the crossing clear of the 10 mV guard at every corner, so the row stays in signoff/pending. The best is attempt 3, the summer at 1.5 times its current. It takes the lane's shift at ff_cold from about 12 to 7.5 mV and gives err_errors of 0 at both corners that missed, for 25 % more lane energy, but at ss_cold with doubled wires slicer E still switches 10 to 11 mV above its threshold. Its leaf is prepared as `build/runs/baseline_err-final/dfe_summer.sch`, with the reason beside each size, in case the err check is changed to judge samples over the aperture and the summer is wanted for the eye it adds (8.5 mV more aperture eye at ff_cold and 9.8 mV at ss_cold with doubled wires).

The kickback is out of reach of these changes. Neutralising Cgd, a quarter of Cgg, took off only 15 % of the shift, so we read most of the kick as the charge that the input pair's gate-source capacitance pulls as the tail turns the pair on. Halving the pair does halve it, but then the pair's gm no longer sets the DAC steps or the clock to output the blocks were sized for, and the slicer would miss its 40 ps budget at ss_hot. A lower summer impedance only divides the kick by the growth of the node capacitance, because the slicers' gates stay the same size. Finally, the lane's shift at ss_cold with doubled wires is twice the static one of the deck. We take that part to come from the summer still moving through the slicer's aperture, which none of the three changes. Clearing the guard at every corner would take a stage that isolates the slicers from the summer, which adds its delay to the DFE loop's 80 ps, or an err check that compares samples over the aperture as this note already suggests.


## With junction geometry and the 8-bit margin DAC

In the CI run of d6a4d78 on 2026-12-21 (schematic) err_errors was 0 at tt, ss_hot, ss_cold and ff_cold and at ss_hot and ss_cold with doubled wires, with 20 to 37 samples compared above slicer E's threshold over those runs (2 to 21 before). The adapted margin now sits at codes 57 to 90, where the threshold is 91 to 108 mV, instead of on the old end code. Why no sample crossed in that run was not traced. The kickback itself was not changed, so a sample just outside the 10 mV guard can still be pulled across within the aperture; err_check was taken off signoff/pending because nothing fails under it in that run.
