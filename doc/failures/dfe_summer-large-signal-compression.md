# dfe_summer: pulse responses compress at 800 mVppd

Characterisation (`python -m model.characterise --corner NAME`) checks that the front end's pulse response through the channel at 800 mVppd is twice the one at 400 mVppd, within 5 %, at three codes. On 2026-12-20 it was not, at any locked corner (schematic):

| Corner | pole 0 mix 4 | pole 0 mix 7 | pole 3 mix 0 |
|---|---|---|---|
| tt | 1.899 | 1.937 | 1.848 |
| ss_hot | 1.940 | 1.957 | 1.922 |
| ss_cold | 1.874 | 1.919 | 1.816 |
| ff_cold | 1.880 | 1.935 | 1.798 |

At 400 mVppd the transient pulse agrees with the one that the `.ac` response predicts within about 2 %, so the model, which is built from `.ac`, overstates the 800 mVppd pulse peak by 4 to 13 %. The table above was taken before the CTLE's high-pass units were resized to 1.5 buffer units. The sign-off run after that change gives 1.80 to 1.97 (doc/datasheet.md), and the as-built rows of attempts 3 and 4 were measured on the current design.

## Cause

A probe run at tt, pole 3 mix 0, took the ratio at each stage: exactly 2.000 at the pads, the CTLE input and the high-pass path, 1.986 at the buffer output, 1.964 at the CTLE output and 1.848 at the DFE summer output. The DFE summer's main pair, with about 88 mV differential at its input, does most of the compressing. Its split tails carry only 20 Ω of degeneration, so its linear range is that of a bare pair at gm/Id near 16.

## Attempts 1 and 2: more degeneration

More degeneration was tried in a copy of the netlist (characterisation only, no lane run):

| R3 | tt ratios (p0m4 / p0m7 / p3m0) | ff_cold ratios | pulse peak p0m4 at tt |
|---|---|---|---|
| 20 Ω (as built) | 1.899 / 1.937 / 1.848 | 1.880 / 1.935 / 1.798 | 128.2 mV |
| 60 Ω | 1.916 / 1.949 / 1.874 | 1.902 / 1.947 / 1.836 | 117.7 mV |
| 120 Ω | 1.933 / 1.960 / 1.900 | 1.922 / 1.959 / 1.873 | 104.7 mV |

Even 120 Ω, which costs 18 % of the pulse peak, leaves pole 3 mix 0 at the edge of the band at tt and outside it at ff_cold, because the CTLE buffer and summer add about 2 % of their own. These two ran before the CTLE's high-pass units were resized to 1.5 buffer units, so their peaks are not comparable with the tables below. The 120 Ω case was run again on the current CTLE and is in the attempt 3 table.

## How attempts 3 and 4 were run

Each variant is a stand-in netlist of dfe_summer that takes the leaf's place in characterisation's own decks (`model/characterise.py`: the front-end `.ac` that picks the codes, the pulses through the channel at 800 and 400 mVppd, the tap step and `.noise`), run one ngspice at a time. The summer's gain, bandwidth, compression at ±75 mV, tap range, supply current and settling come from the block decks dfe_summer_dc, dfe_summer_ac and dfe_summer_settle with the same stand-in. All runs are schematic, on 2026-12-20, with the runner and the netlists under build/runs/dfe_ratio-tools and build/runs/dfe_ratio-sweep:

```
build/runs/dfe_ratio-tools/leaf.py build/runs/dfe_ratio-sweep/NAME/dfe_summer.spice OPTIONS
build/runs/dfe_ratio-tools/queue.sh NAME:tt NAME:ff_cold      # ratio.py, characterisation decks
build/runs/dfe_ratio-tools/blocks.sh NAME CORNER              # summer block decks
build/runs/dfe_ratio-tools/noise.py --corner tt --leaf LEAF --run-dir DIR   # .noise only
```

The runner and the stand-in netlists stayed under build/ and were never committed, so no clone has them and these runs cannot be repeated from the repository as they stand. The options above and the sizes in the tables below are what each variant changed in the leaf.

The middle ratio is at the code of the largest boost, which characterisation picks at each corner. It was pole 1 mix 7 at tt and pole 0 mix 7 at ff_cold for every variant. The as-built row was measured again the same way and agrees with the sign-off run of the same day.

## Attempt 3: a main pair with more overdrive

We took fins out of the main pair at the same 0.65 mA of tail current and the same 380 Ω loads, so that each fin carries more current and the pair's linear range widens. The tap range does not move, because the loads and tap currents are unchanged. The gain falls with the pair's transconductance, and the loads cannot be raised to win it back without pushing the output common mode out of its band (see below).

| Main pair (NAME, OPTIONS) | tt ratios (p0m4 / p1m7 / p3m0) | ff_cold ratios (p0m4 / p0m7 / p3m0) | 400 mVppd peak p0m4, tt / ff_cold | summer gain, bandwidth at tt | tap range at ff_cold |
|---|---|---|---|---|---|
| 96 fins, 20 Ω (as built) | 1.877 / 1.933 / 1.848 | 1.860 / 1.898 / 1.798 | 74.8 / 71.3 mV | 1.93 (5.7 dB), 190 GHz | ±92.6 mV |
| 64 fins (pair64, `--pair 64`) | 1.909 / 1.950 / 1.888 | 1.898 / 1.928 / 1.854 | 62.2 / 60.0 mV | 1.58 (4.0 dB), 219 GHz | ±93.0 mV |
| 48 fins (pair48, `--pair 48`) | 1.928 / 1.960 / 1.911 | 1.920 / 1.945 / 1.885 | 53.3 / 52.0 mV | 1.35 (2.6 dB), 237 GHz | ±93.4 mV |
| 96 fins, 120 Ω (deg120, `--degeneration 120`) | 1.920 / 1.956 / 1.900 | 1.913 / 1.940 / 1.873 | 60.2 / 57.1 mV | 1.53 (3.7 dB), 203 GHz | ±93.5 mV |

Power and settling barely change (0.64 and 0.63 mA a summer at tt, tap settling 3.3 to 3.4 ps against 3.6 ps). The 48-fin pair gives up 29 % of the pulse peak and still leaves pole 3 mix 0 at 1.885 at ff_cold. Per unit of peak lost, more overdrive and more degeneration buy the same ratio.

## Attempt 4: more tail current

Two ways of spending more current were tried. In 4a every current in the summer was scaled by 1.5 and the loads by 1/1.5, so that the gain, the common mode and the tap LSB should stay put (tails 102 fins, loads 253 Ω, main pair 144 fins, tap unit 3 fins: `--tail 102 --load 253 --unit 3 --pair 144`). In 4b the tails were doubled (136 fins, 1.3 mA) with the 380 Ω loads kept, and a PMOS source on each output carries part of the extra current so the loads do not (an NMOS of 4 fins from vbn into a 16-fin PMOS diode, mirrored by 128 fins on each output). The main pair went to 64 fins to hold the gain (`--tail 136 --pair 64 --bleed 4,16,128`).

| Attempt | tt ratios (p0m4 / p1m7 / p3m0) | ff_cold ratios (p0m4 / p0m7 / p3m0) | 400 mVppd peak p0m4, tt / ff_cold | summer gain, bandwidth at tt | tap range at ff_cold |
|---|---|---|---|---|---|
| 4a, all currents × 1.5 | 1.886 / 1.939 / 1.859 | 1.871 / 1.908 / 1.815 | 72.4 / 69.0 mV | 1.87 (5.5 dB), 257 GHz | ±89.9 mV |
| 4b, tails × 2 with PMOS injection | 1.935 / 1.964 / 1.914 | 1.934 / 1.955 / 1.897 | 72.1 / 71.8 mV | 1.83 (5.2 dB), 130 GHz | ±85.8 mV |

4a changes almost nothing. At the same transconductance per unit of current the pair's linear range is the same, so its compression only fell from 5.6 to 5.2 % at ±75 mV, for 50 % more power (0.98 mA a summer) and a tap range that drops below the ±90 mV that the first post-cursor needs.

4b is the only variant that nearly passes. It misses pole 3 mix 0 at ff_cold by 0.003 and costs 3.6 % of the peak, but it breaks the summer's other limits:

| Cost of 4b | As built | 4b |
|---|---|---|
| summer supply current at tt, code 0 / code 31 | 0.65 / 0.94 mA | 1.24 / 1.52 mA |
| output common-mode drop, code 0 / code 31, tt | 124 / 178 mV | 174 / 226 mV |
| the same at ss_hot / ss_cold (code 31) | 193 / 193 mV | 219 / 227 mV |
| tap range at ff_cold | ±92.6 mV | ±85.8 mV |
| tap settling at tt / ss_hot (dfe_summer_settle) | 3.6 / 4.1 ps | 3.8 / 4.4 ps |
| noise referred to the pads at p0m4, tt | 4.18 mV rms | 4.25 mV rms |

At code 31 the common mode leaves the band of vdd − 0.15 V ± 50 mV that the slicers are designed for (doc/interfaces.md) at every corner, and the tap range falls short because the PMOS sources' output conductance loads the outputs. The full characterisation with 4b also stopped in the clock-path deck, which found no operating point (timestep too small at iref), so the extra bias branch on vbn would need work of its own. With the injection sized to keep the drop near 130 mV, the PMOS sources have too little voltage across them to act as current sources. That case (tails × 2, injection sized for 320 µA a side, drop 130 mV) gave a summer gain of 1.62 and 3.4 % compression at tt, which is no better than taking fins out.

## Why the summer cannot meet it

A probe at pole 3 mix 0 gives the ratio at the CTLE output as 1.964 at tt, 1.958 at ff_cold and 1.964 at ss_cold (`build/runs/dfe_ratio-tools/probe.py`), so a perfectly linear summer would still leave about 1.95. Over the six summers above, the ratio at pole 3 mix 0 follows the summer's own compression at ±75 mV (c, dfe_summer_dc) as 1.957 − 0.0194 c at tt and 1.950 − 0.0194 c at ff_cold (c in %, within 0.004). Passing needs c below 2.95 % at tt and 2.59 % at ff_cold. The as-built summer has 5.6 and 7.7 %.

The compression follows the output swing against the output common-mode drop at code 0, ΔV (for resistive loads, half the tail current times the load):

c ≈ k (G / ΔV)²

with G the summer's gain, c in % and ΔV in mV. We checked this on 47 cases (summer and corner) from the tables above and a wider sweep of pair size, tail current, loads and injection (`build/runs/dfe_ratio-tools/sweep.sh`, dfe_summer_dc and dfe_summer_ac). Every case that keeps at least 95 % of the as-built gain at its corner gives k between 18,400 and 25,600 while its drop stays under 0.2 V, whatever its sizes. Past that, k rises (27,500 to 29,100 at 202 to 209 mV, 43,400 at 236 mV) as the main pair's drains come down towards its gates, and k only falls to 14,700 at under half the gain. The as-built pair gives 20,900 to 24,200 over the four corners. Injection falls under the same rule: 4b's k is 21,300 at tt with ΔV taken as its actual drop of 174 mV, so the PMOS sources bought nothing beyond the extra drop. The gain may be moved about, but the output swing is fixed by the pulse peak, so at a given peak only ΔV helps. A lower DC gain ahead of the summer at the high-gain codes falls under the same rule, since it lowers the summer's compression only by lowering its output. This is also why ff_cold is the worst corner: the fixed tail current meets loads 15 % low, so ΔV is 108 mV there against 124 mV at tt while the gain is the same.

To reach 2.59 % at ff_cold at the present gain (k from 18,400 to the as-built 23,100), ΔV must be 166 to 186 mV there. With the tail current mirrored from a fixed reference, that is 190 to 213 mV at tt and 212 to 238 mV at ss_hot, and with the tap's 55 mV at code 31 the drop at ss_hot would reach 270 to 290 mV. The interface allows 200 mV, and ss_hot already sits at 193 mV. A tail bias that tracks the loads (constant swing) would bring ff_cold up to tt's compression, but tt itself fails at 1.848.

As a check of the rule, a plain resistive summer with 1.7 times the tail current at the same loads and a 64-fin pair (wide64, `--tail 117 --pair 64`, 1.06 mA) gave 1.940 / 1.969 / 1.915 at tt and 1.936 / 1.960 / 1.898 at ff_cold, against 1.899 predicted at ff_cold, pole 3 mix 0. It keeps the pulse peak (72.9 mV at tt, 400 mVppd), but its drop is 202 mV at code 0 at tt and 262 mV at code 31 at ss_hot, and its tap range at ff_cold is ±89.6 mV.

## Status

No variant met 1.90 to 2.10 at ff_cold without losing far more than 5 % of the pulse peak or leaving the output common-mode band, so the leaf is unchanged and none was carried to ss_cold and ss_hot. The row `large_signal_ratio` stands as out of reach with the as-built figures (worst 1.798 at ff_cold, pole 3 mix 0, characterisation, schematic) and four recorded attempts. Meeting it would take a wider common-mode band at the summer output and slicer input (about 0.1 V more drop) or a lower main cursor, both of which reach past this leaf. Meanwhile the model scales its front end by the fitted large-signal gain, and the lane bench's model_error_pct measures what the compression costs at the trained codes.
