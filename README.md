# esker-scan

esker-scan is the host-side receive lane of a 12.5 Gb/s NRZ retimer on ASAP7 low-threshold FinFETs at 0.7 V. It takes the signal from the pads through a two-path CTLE and a half-rate one-tap DFE to StrongARM slicers, and deserialises the decisions into a 16-bit word on a 781.25 MHz word clock. The CTLE is what sets it apart: a passive RC high-pass path with a switchable pole sits beside a delay-matched wideband buffer, and a CML summer mixes the two, so pole and mix ratio are separate codes. The technique follows Yong Fu et al., "A 3.75Gbps Configurable Continuous Time Linear Equalizer and 3-tap Decision Feedback Equalizer in 65nm CMOS", section Circuit Design, part B.

It is a pre-layout design on the kit's predictive models: leaves are xschem schematics, the levels above are hand-written SPICE netlists, and every local net carries an estimated wire load instead of extracted parasitics. A small SystemVerilog controller, rx_ctrl, calibrates the slicers, adapts the DFE tap and picks the CTLE codes by a vertical margin scan. At each corner it is trained in Icarus on a Python statistical model whose parameters come from the schematic's own block simulations at that corner, and the transistor lane then runs on the codes it found.

```
 rxp/rxn ─ rx_term ─ ctle_input ─┬─ ctle_hpf ────┐
   (100 Ω, 150 fF)  (−9 dB, AC,  │  (pole code)  ├─ ctle_summer ─┬─ dfe_summer I ─┬─ sa_slicer I ─┬─ des_1to8 I ─┐
                      cal_en)    └─ ctle_buffer ─┘  (mix code)   │   (tap ← Q)    └─ sa_slicer E ─┼─ des_1to8 E ─┼─ data[15:0]
                                                                 └─ dfe_summer Q ─── sa_slicer Q ─┴─ des_1to8 Q ─┘  err[7:0]
 ckp/ckn ─ clk_buf ─ I to slicers I, E and their registers; IB to slicer Q and its register; clk_div8 ─ word_clk
 iref ─ bias_gen ─ every tail, DAC and common-mode reference
 data, err ─ rx_ctrl (word_clk) ─ ctle_pole, ctle_mix, dfe_tap, trim_i/q/e, margin, cal_en back to the blocks; reg_* bus to the host
```

## Results

The figures below are from the CI run of 0582585 on 2026-12-22 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/rx_lane.toml`, the same checks that `make test` runs). Its spec check ended OPEN with 32 of 36 items passed, 1085 s. The four that failed are the rows of the timing-margin scan (pi_step, pi_monotonic, pi_inl and timing_agreement), which is not built yet and stands on signoff/pending. Every other locked row was met, and so were the project's own rows. Its faults check caught all four faults that CI plants (4 of 4 items passed, 259 s), and its last line was `SIGNOFF OPEN rx_lane (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (exit 0). The whole of `.ci/run` took 1372 s of wall time on eight cores and printed `ci: CPU 5906 s`, against a 30-minute aim and a budget of 10,000 CPU s. Only SIGNOFF PASS is signed off; the run is OPEN because the timing-scan rows are not built yet. Every device carries junction geometry. The lane bench characterises, trains and runs each corner, 208 UI a corner with 144 bits compared at each. Its transient is solved with KLU at a 3 ps maximum step at tt, ss_hot, ss_cold and both doubled-wire cases and at 2 ps at ff_cold, with breakpoint-free B sources for the transmitters and clocks at every case but tt, each step and source form shown against 1 ps or the PWL sources on the same lane (doc/lane_step.md). doc/datasheet.md has every corner, the doubled wire load, the model's assumptions, the block benches, the controller, the crossed corners and each bench's CPU time from the same run. doc/rows.md has every locked row and every row of the project's own at every corner, from the same run.

| Figure | Limit | Result | Source |
|---|---|---|---|
| PRBS7 bit errors at tt / at every corner | 0 | 0 of 144 / 0, 0, 0 and 0 of 144 at tt, ss_hot, ss_cold and ff_cold | schematic, lane |
| bits compared | ≥ 127 | 144 at each of tt, ss_hot, ss_cold and ff_cold | schematic, lane |
| eye height at the DFE summer output, worse of I and Q | ≥ 40 mV at ss_hot and ss_cold | 143.0 mV (ss_hot), 191.0 mV (ss_cold), 189.4 mV (tt) | schematic, lane |
| eye height with every wire load doubled (stretch) | ≥ 40 mV at ss_hot and ss_cold | 142.1 mV (ss_hot), 206.8 mV (ss_cold), 0 and 0 bit errors in 144 | schematic, lane |
| model against transistors on eye height | ≤ 20 % | 9.9 % (tt), 8.8 % (ss_hot), 6.4 % (ss_cold), 17.4 % (ff_cold) | model and schematic, lane |
| eye width at 1e-12 (0.5 ps rms RJ, 4 ps pp DJ, `.noise` at the corner, DFE tap in time) | ≥ 0.35 UI | 0.635 (tt), 0.601 (ss_hot), 0.556 (ss_cold), 0.628 (ff_cold) UI | model, model bench |
| energy at tt | ≤ 1.0 pJ/bit | 0.201 pJ/bit | schematic, lane |
| training flags cal_fail and scan_fail of the lane and model benches (project's own rows lane_cal_fail, lane_scan_fail, model_cal_fail, model_scan_fail) | 0 | 0 at every corner | RTL in Icarus trained on the model, lane and model benches |
| err[7:0] against slicer E's expected decisions (project's own row err_check) | 0 errors | 0 at every corner and both wire loads, 65 to 72 samples compared at each | schematic, lane |
| slicer clock rise, 10–90 %, slower of I and IB (project's own row slicer_clock_rise) | ≤ 15 ps | 10.4 (tt), 14.1 (ss_hot), 11.5 (ss_cold), 8.4 (ff_cold) ps; 14.4 and 11.8 ps at ss_hot and ss_cold with doubled wires | schematic, lane |
| CTLE input common-mode error at the first compared bit (project's own row ctle_input_cm) | within ±10 mV | −2.5 (tt), −2.8 (ss_hot), −2.4 (ss_cold), −0.9 (ff_cold) mV | schematic, lane |
| margin headroom beyond the adapted code, in codes of the model (project's own row) | ≥ 15 % | 40.2 % (tt), 53.5 % (ss_hot), 30.7 % (ss_cold), 47.2 % (ff_cold); slicer E's threshold at the adapted code is lower than the model's data level, and the DAC's range in millivolts is short of 1.2 times that level at tt, ss_cold and ff_cold (signoff/pending, margin_range) | schematic and model, lane |
| CTLE boost, largest over the 32 codes (stretch ≥ 11 dB) | ≥ 8 dB | 17.03 (tt), 17.75 (ss_hot), 16.75 (ss_cold), 16.57 (ff_cold) dB; 16.42 to 17.64 dB with doubled wires | schematic, ctle_ac |
| DFE loop settling | ≤ 80 ps | 31.5 (tt), 42.5 (ss_hot), 39.7 (ss_cold), 24.2 (ff_cold) ps; 25.3 to 45.6 ps with doubled wires | schematic, dfe_settle |
| slicer offset after trim, worst of 40 mismatch seeds | ≤ 10 mV | 4.15 (tt), 3.95 (ss_hot), 3.15 (ss_cold), 5.25 (ff_cold) mV | schematic, slicer_mc |
| margin DAC range above / below code 0, 8-bit code | ≥ 80 mV each | 116.2 / 114.2 mV (tt), 173.3 / 147.8 mV (ss_hot), 111.9 / 106.4 mV (ss_cold), 107.3 / 107.7 mV (ff_cold) | schematic, margin_dac |
| margin DAC largest step / largest step error | ≤ 5 mV / ≤ 2 mV | 2.81 / 1.55 mV, worst over the corners, both at ss_hot from −127 to −126; 2.48 / 1.22 mV at the top codes on the I summer at ss_hot | schematic, margin_dac |
| controller bench: failures / cases | 0 / ≥ 6 | 0 / 13 | RTL in Icarus around the model on the characterised tt parameters (tests/cases/params_tt.json), logic_bench |
| unknown outputs after reset | 0 | 0 in 51,137 cycles, 512 of random inputs and one whole training of 50,368 words | RTL in Icarus, logic_reset |
| controller setup / hold slack at the slow corner, 5 % derate | ≥ 0 ns | 0.035 / 0.024 ns | routed layout, stock flow, logic_flow |
| controller setup / hold slack at the fast corner, 5 % derate | ≥ 0 ns | 0.281 / 0.019 ns | routed layout, stock flow, logic_flow |
| controller route violations / derate applied | 0 / ≥ 5 % | 0 / 5 % | routed layout, stock flow, logic_flow |
| word clock period read back from the flow's final SDC (project's own row flow_period) | 1.28 ns | 1.2800 ns | routed layout, stock flow, logic_flow |
| controller area and cells | | 967 µm² core, 472 µm² of cells, 4017 cells, 372 flops | routed layout, stock flow, logic_flow |
| CPU of the whole of `.ci/run` | ≤ 10,000 CPU s | 5906 CPU s, 1372 s of wall time on eight cores; 5278 CPU s and 2673 s on two cores in an earlier run, before the margin DAC's summer runs (`taskset -c 0,1`, clean clone of 235d581) | `.ci/run`'s own count |
| channel Sdd21 / far-end crosstalk at 6.25 GHz | −14 ± 0.3 dB / −28 ± 0.5 dB | −14.00 dB / −28.00 dB | model, `python -m model.channel --figures`, 2026-12-20 |
| long run at tt, 1104 UI (outside CI) | | 0 errors in 1040 bits, eye 202.5 mV, before junction geometry and the changes of 2026-12-21 | schematic, `make lane-long`'s bench and options, 2026-12-20 (doc/lane_long.md) |

![tt eye at the DFE summer outputs](doc/eye_tt.png)

The eye above is the tt lane run of that CI run, folded on the slicer clocks by `benches/plot_eye.py` (the command of `make plots`). The dashed line is the sampling instant.

The lane runs 208 UI (8 UI of zero differential, then PRBS7 at 800 mVppd with 20 ps edges) through the project's channel of 14 dB loss at 6.25 GHz with a PRBS9 aggressor at −28 dB far-end crosstalk, at the skew the model finds worst. A run of this length shows that the lane carries data. It proves no low error rate, and ngspice's devices carry no noise in a transient; the error rate at 1e-12 is the model's estimate under the jitter and noise it states.

## Using it

Two commands do all the set-up (a Python environment in `.venv` from `requirements.txt`, the xschem netlists, the channel's SPICE form and the corner headers, all under `build/`):

```
make lane    # the lane at tt through signoff sim; prints its figures
make test    # builds, then runs the unit tests beside signoff run on signoff/rx_lane.toml, then prints signoff/pending
```

Longer runs and the pictures are make targets outside CI: `make lane-long` (the lane at tt over 1104 UI, about two hours of one core), `make flow` and `make layout-plot` (the controller through the stock flow, and its picture), `make plots` (eyes, bathtub, training trace and margin scan from the last sign-off run), `make rows-table` (doc/rows.md), `make crossed-corners` and `make lane-step`.

`make test` is what `.ci/run` calls; it also lints and synthesises the controller (`make rtl`). `.ci/run` ends by printing the CPU time of everything it ran (`ci: CPU ... s`). The project needs these tools on the machine: ngspice 45 with OSDI and its shared library, xschem, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout, Python 3.11, the ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command that judges the figures against the locked limits in `signoff/rx_lane.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| xschem/leaves | one schematic for each leaf, with the reason for each size beside the device |
| xschem/symbols | the nmos_lvt and pmos_lvt symbols |
| netlist | the levels above the leaves: ctle, dfe, deser and rx_lane |
| benches | the lane bench (`lane.py`), its measurements (`measure.py`, `agreement.py`), the training steps (`training.py`, `train.py`), characterisation of the model's parameters (`characterise.py`), the model bench, the controller's benches (`logic_bench.py`, `logic_reset.py`, `logic/`), the block sign-off benches `slicer_mc.py` and `margin_dac.py`, the step comparison, the plots (`make plots`) and the crossed corners' list `crossed_corners.toml` |
| benches/blocks | block testbenches, run by `scripts/run_deck.sh DECK CORNER`; ctle_ac and dfe_settle are sign-off decks |
| scripts | the corner headers, the deck runner and the crossed-corner runner (`make crossed-corners`) |
| model | the channel (scikit-rf), the PRBS generators, and the statistical model: the parameters file, pulse responses, the word-by-word `bitsim` and the statistical eye (doc/model.md) |
| rtl | the controller rx_ctrl and its five parts |
| flow | rx_ctrl through the stock OpenROAD flow on asap7: `run.sh`, its `config.mk`, the SDC and one hook file (doc/flow.md) |
| mk | make fragments for the controller, the model and the benches |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests; `tests/cases` holds the project's own test inputs and `tests/faults` the deliberate slips that signoff plants |
| doc | interfaces, datasheet, design review, controller, clocks, block benches, crossed corners, the step comparison and design failures |
