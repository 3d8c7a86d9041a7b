# esker-scan

esker-scan is the host-side receive lane of a 12.5 Gb/s NRZ retimer on ASAP7 low-threshold FinFETs at 0.7 V. It takes the signal from the pads through a two-path CTLE and a half-rate one-tap DFE to StrongARM slicers, and deserialises the decisions into a 16-bit word on a 781.25 MHz word clock. The CTLE is what sets it apart: a passive RC high-pass path with a switchable pole sits beside a delay-matched wideband buffer, and a CML summer mixes the two, so pole and mix ratio are separate codes. The technique follows Yong Fu et al., "A 3.75Gbps Configurable Continuous Time Linear Equalizer and 3-tap Decision Feedback Equalizer in 65nm CMOS", section Circuit Design, part B.

It is a pre-layout design on the kit's predictive models: leaves are xschem schematics, the levels above are hand-written SPICE netlists, and every local net carries an estimated wire load instead of extracted parasitics.

```
 rxp/rxn ─ rx_term ─ ctle_input ─┬─ ctle_hpf ────┐
   (100 Ω, 150 fF)  (−9 dB, AC,  │  (pole code)  ├─ ctle_summer ─┬─ dfe_summer I ─┬─ sa_slicer I ─┬─ des_1to8 I ─┐
                      cal_en)    └─ ctle_buffer ─┘  (mix code)   │   (tap ← Q)    └─ sa_slicer E ─┼─ des_1to8 E ─┼─ data[15:0]
                                                                 └─ dfe_summer Q ─── sa_slicer Q ─┴─ des_1to8 Q ─┘  err[7:0]
 ckp/ckn ─ clk_buf ─ I to slicers I, E and their registers; IB to slicer Q and its register; clk_div8 ─ word_clk
 iref ─ bias_gen ─ every tail, DAC and common-mode reference
```

## Results

All lane figures are from the schematic, run by `signoff run signoff/rx_lane.toml` on 2026-12-20 (bench `lane`, 224 UI a corner, 160 bits compared at each); the channel figures are from the model. doc/datasheet.md has every corner, the doubled wire load and the block benches.

| Figure | Limit | Result | Source |
|---|---|---|---|
| PRBS7 bit errors at tt / at every corner | 0 | 0 of 160 / 0 of 160 at each of tt, ss_hot, ss_cold, ff_cold | schematic, signoff run, lane |
| bits compared | ≥ 127 | 160 at every corner | schematic, signoff run, lane |
| eye height at the DFE summer output, worse of I and Q | ≥ 40 mV at ss_hot and ss_cold | 109.9 mV (ss_hot), 185.5 mV (ss_cold), 161.7 mV (tt) | schematic, signoff run, lane |
| eye height with every wire load doubled (stretch) | ≥ 40 mV at ss_hot and ss_cold | 106.9 mV (ss_hot, but 37 of 160 bits wrong in the word), 185.4 mV (ss_cold) | schematic, signoff run, lane |
| energy at tt | ≤ 1.0 pJ/bit | 0.162 pJ/bit | schematic, signoff run, lane |
| ngspice CPU time of one lane run | | 1157 s at tt, six runs sharing eight cores | schematic, signoff run, lane |
| channel Sdd21 / far-end crosstalk at 6.25 GHz | −14 ± 0.3 dB / −28 ± 0.5 dB | −14.00 dB / −28.00 dB | model, `make channel` |
| CTLE boost, statistical eye width, DFE settling, slicer offset, margin DAC, controller | see the lock | not yet measured by sign-off benches | `signoff/pending` |

![tt eye at the DFE summer outputs](doc/eye_tt.png)

The eye above is the tt run of that sign-off, folded on the slicer clocks by `benches/plot_eye.py`; the dashed line is the sampling instant.

The lane runs 224 UI (PRBS7, 800 mVppd, 20 ps edges) through the project's channel of 14 dB loss at 6.25 GHz with a PRBS9 aggressor at −28 dB far-end crosstalk, half a UI from the victim. A run of this length shows that the lane carries data. It proves no low error rate, and ngspice's devices carry no noise in a transient.

## Using it

Two commands do all the set-up (a Python environment in `.venv` from `requirements.txt`, the xschem netlists, the channel's SPICE form and the corner headers, all under `build/`):

```
make lane    # the lane at tt through signoff sim; prints its figures
make test    # unit tests, then signoff run on signoff/rx_lane.toml, then signoff/pending
```

`make test` is what `.ci/run` calls. The project needs these tools on the machine: ngspice 45 with OSDI, xschem, Python 3.11, the ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command that judges the figures against the locked limits in `signoff/rx_lane.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| xschem/leaves | one schematic for each leaf, with the reason for each size beside the device |
| xschem/symbols | the nmos_lvt and pmos_lvt symbols |
| netlist | the levels above the leaves: ctle, dfe, deser and rx_lane |
| benches | the lane bench (`lane.py`), its measurements (`measure.py`), the code sweep, the lane's fixed codes and the eye plot (`plot_eye.py`, `make eye` after a signoff run) |
| benches/blocks | block testbenches, run by `scripts/run_deck.sh DECK CORNER` |
| model | the channel (scikit-rf) and the PRBS generators; the statistical-eye model is still to come |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests; `tests/cases` holds the project's own test inputs |
| doc | interfaces, datasheet, design review, controller rules and design failures |
