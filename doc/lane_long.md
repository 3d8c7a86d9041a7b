# Long lane run at tt

The signoff lane bench compares 160 bits, a little over one PRBS7 period, so it shows the lane working but says little about pattern-dependent errors. The long run is the same bench (`benches/lane.py`) at tt with `--run-ui 1104` instead of the default 224 UI. Everything else is as signoff runs it at tt: the bench characterises the blocks and trains rx_ctrl on the model by itself, starts the transistor lane from the same initial conditions, and runs the transient at a 1 ps maximum step. After 8 UI of zero differential the transmitter sends 1096 PRBS7 bits through the channel, with the PRBS9 aggressor at the model's worst skew, and the transient stops at 88.32 ns. At the 36 UI latency of the signoff run, 65 whole words (1040 bits, 8.2 PRBS7 periods) fall inside the compared bits.

The run is not part of CI. It takes about two hours of one core:

```
make lane-long
```

The output grows in `build/long/tt.txt.part` while ngspice runs and becomes `build/long/tt.txt` when the bench ends. A failed run is kept as `build/long/tt.failed.txt`. The run folder is `build/runs/lane-long-tt/`, with the deck `lane.sp`, the ngspice log `lane.log`, the table `lane.dat` and the model folder of the training.

## Source

The run is a schematic simulation. The leaves are the xschem netlists in `build/xschem/`, the levels above are `netlist/ctle.sp`, `dfe.sp`, `deser.sp` and `rx_lane.sp`, and the channel is `build/channel/channel.sp`, all as of commit cced51d. The subcircuits in the run's `cells.spice` are the same, line for line, as those of the signoff run of 2026-12-20 at tt. The corner header is `build/corners/tt.spice`, which differs from signoff's header only by the `.option seed=1` line, and no source in the deck draws random numbers. The long deck equals the signoff deck except for the stop time and the longer transmitter and clock PWL sources.

## Run

`make lane-long` ran from 2026-12-20 19:31:28 to 21:20:19 UTC (6531 s of wall time, exit 0), with other jobs sharing the eight cores. ngspice took 6255 CPU s over the seed and bias operating points and the transient (`lane_cpu_s`). Characterisation took 196 CPU s and training 52 CPU s, and the bench's whole model step took 251 CPU s (`model_cpu_s`).

The training found the same codes as the signoff run at tt, and the model put the sampling phase in the same place.

| pole | mix | tap | trim I / Q / E | margin | sampling phase | slicer E threshold |
|---|---|---|---|---|---|---|
| 0 | 3 | 17 | 0 / 0 / 0 | 63 | 156.546 ps | 154.175 mV |

## Results

The figures are from the schematic lane, except the model's own eye height at the same crossings. The first column is the bench's output in `build/long/tt.txt`, and the second is the signoff run of 2026-12-20 at tt (224 UI, `build/signoff/rx_lane/spec/lane/tt/command.log`).

| Figure | Long run, 1104 UI | Signoff run, 224 UI |
|---|---|---|
| bits compared (bits_checked) | 1040 | 160 |
| bit_errors | 0 | 0 |
| latency (UI) | 36 | 36 |
| eye height (mV), worse of I and Q | 197.6 | 200.7 |
| eye height I / Q (mV) | 197.6 / 200.7 | 209.9 / 200.7 |
| eye height over the 10 ps aperture (mV) | 163.5 | 168.1 |
| aperture I / Q (mV) | 163.5 / 168.1 | 173.9 / 168.1 |
| err_errors | 0 | 0 |
| err samples compared above / below the threshold | 21 / 419 | 3 / 60 |
| slicer clock rise (ps) | 9.06 | 9.05 |
| energy (pJ/bit) | 0.180 | 0.181 |
| CTLE input mean (mV) | 1.83 | 1.83 |
| CTLE input offset (mV) | 0.38 | 1.49 |
| CTLE input common-mode error (mV) | -5.47 | -5.47 |
| largest pair input (mV), pair_dfe_main | 133.4 | 131.2 |
| model alignment (ps) | 0.26 | 0.26 |
| model eye height (mV), worse of I and Q | 214.5 | 215.6 |
| model eye height I / Q (mV) | 214.5 / 215.6 | 227.6 / 215.6 |
| model error (%) | 8.5 | 7.4 |
| ngspice CPU s | 6255 | 1378 |

All 1040 compared bits are correct, and so is every err bit that lies outside the 10 mV guard band about slicer E's threshold. The longer pattern closes the I eye by 12 mV. Its lowest one (sent bit 724) and highest zero (bit 198) both lie past the bits that the short run samples, while the Q eye is set by the same two samples (bits 89 and 175) in both runs. The bits were found with `benches.measure.phase_samples` on each run's `lane.dat`. The model sees the I eye close by about the same amount (227.6 to 214.5 mV), so its error grows only from 7.4 to 8.5 %. The CTLE input offset fit has five times as many samples here, and 0.38 mV is the better estimate of it. The mean and the common-mode error are read in the first PRBS7 period and at the first compared bit, so they equal the short run's.

Note that 1040 error-free bits bound the error rate to about 3e-3 at 95 % confidence and no lower. ngspice's devices carry no noise in a transient, so the run shows that the pattern is decided correctly, not a low error rate. The model's bathtub (doc/datasheet.md) is where the error rate comes from.

The full output is in `build/long/tt.txt`, which `make lane-long` wrote.

## Run on the current design

The design changed after that run: the CTLE input's bias resistors went to 800 kΩ (doc/failures/ctle_input-baseline-wander.md) and rx_ctrl registers its lane inputs and its LMS step (doc/failures/rx_ctrl-slow-corner-setup.md). The same bench ran again at tt over 1104 UI on 2026-12-20, from 21:20:44 to 23:10:33 UTC (6589 s of wall time, with the release run and CI sharing the machine), as a direct command with the options of `make lane-long` and the run folder `build/runs/lane-long-tt-final/` (output `build/long/tt-final.txt`). Its leaves, levels and controller are those of commit 2e4eaa2: the subcircuits of its `cells.spice` equal those of the release run at tt, and its deck differs from that run's only in the stop time and the lengths of the PWL sources. The training picked the release run's codes at tt (pole 0, mix 3, tap 16, margin 63, sampling phase 157.405 ps, slicer E threshold 154.175 mV).

| Figure (schematic, tt) | 1104 UI, current design | 224 UI, release run |
|---|---|---|
| bits compared / bit_errors | 1040 / 0 | 160 / 0 |
| err_errors (compared above / below) | 0 (15 / 433) | 0 (2 / 65) |
| eye height, worse of I and Q (mV) | 202.5 | 206.0 |
| eye height I / Q (mV) | 202.5 / 206.0 | 214.2 / 206.0 |
| over the 10 ps aperture (mV) | 166.6 | 173.4 |
| energy (pJ/bit) | 0.178 | 0.180 |
| CTLE input mean / fitted offset (mV) | 0.57 / 0.26 | 0.57 / 0.37 |
| model eye height (mV) / model error | 216.4 / 6.9 % | 221.8 / 7.7 % |
| ngspice CPU s | 5685 | 1134 |

As in the first long run, the longer pattern closes the I eye by about 12 mV and every compared bit is right. The same bound holds: 1040 correct bits say nothing below an error rate of about 3e-3.

