# Margin DAC

margin_dac moves slicer E's threshold by a sign-and-magnitude code from −127 to 127, about 2 mV a step. It pulls a binary-weighted current from one integration node of sa_slicer (xn for sign 0, which raises the threshold). The LMS loop parks slicer E on the data level, which lies between about 140 and 230 mV over the corners, and the vertical scan steps the code from there.

| Port | Use |
|---|---|
| xp, xn | slicer E's integration nodes |
| m0 … m6 | magnitude, m0 the least significant bit |
| m7 | sign, high for a negative code (threshold lowered) |
| vbn | bias of the two bleeds |
| vdd, vss | supplies |

## Circuit

Each side has its own cascode (24 fins, gate at vdd) and its own seven bit cells, and both sides' cells are switched by the same magnitude bits, so xp and xn always carry the same devices whatever the code. The sign only chooses which side's unit gates get their bias. This is the arrangement of slicer_trim, for the reasons in `doc/failures/slicer_trim-*.md`.

A bit cell is a switch (gate on the magnitude bit) above a unit stack of 2^k fins three high. The unit is 2 uA at tt. It comes from a local reference that follows the NMOS strength rather than from vbn, as in slicer_trim: eight NMOS in series with their gates at vdd set 6 uA in a PMOS diode, N5 mirrors it 2:1 into a diode stack six units wide, and the pass switch of the selected side (4 fins) carries that bias onto an 80 fF gate line.

Three things differ from the 7-bit DAC besides the seventh magnitude bit. Each is needed to hold the step rows over the wider range.

- The units of each side return to vss through 170 Ω (times res_scale). The side's current raises the units' common source, so each further unit adds a little less current. This works against the slicer's own expansion at large thresholds, where the input pair runs out of transconductance and each further microamp needs more input (`doc/failures/margin_dac-expansion-at-large-thresholds.md`).
- The top node of bit k's stack carries an added (2^k − 1) × 0.2 fF. Every switched node has the same wire load whatever its weight, and the charge it takes and returns each cycle costs a fixed amount of threshold for each bit switched on. With the padding that cost grows with the weight, like the current (`doc/failures/margin_dac-switched-node-loss.md`).
- The diode stack runs at 12 uA and the pass switches have 4 fins, so the gate line recovers within a cycle from the kick of the cascode swing and from a code change (`doc/failures/margin_dac-slow-gate-line.md`).

Each side also carries a bleed of 6.6 uA from vbn at every code, twice slicer_trim's, so the idle cascode source does not float up at low codes. The reference, the diode stack and the bleeds cost about 31 uA in each margin DAC (slicer E and the dummy on the Q summer), against about 19 uA before.

## Sign-off bench

`benches/margin_dac.py` finds slicer E's threshold at all 255 codes and prints the four rows over every code in order −127, …, −1, 0, 1, …, 127:

| Figure | Definition | Limit |
|---|---|---|
| range_pos_mv | threshold at 127 minus threshold at 0 | ≥ 80 |
| range_neg_mv | threshold at 0 minus threshold at −127 | ≥ 80 |
| step_max_mv | largest step between adjacent codes | ≤ 5 |
| step_error_mv | largest departure of a step from the mean step, (T(127) − T(−127)) / 254 | ≤ 2 |

It also prints the mean and smallest step, the code pair of the largest step and of the largest step error, the thresholds at −127, 0 and 127, and the CPU seconds of ngspice. The full list of thresholds is left in the run folder as thresholds.txt. The bench exits non-zero when ngspice fails, reports an error or stops short, or when any code has no threshold.

```
.venv/bin/python -m benches.margin_dac --corner tt          # build/runs/margin_dac-tt
.venv/bin/python -m benches.margin_dac --corner tt --bracket  # every code closed on decisions (slow)
make margin_dac_bench                                       # tt, ss_hot, ss_cold, ff_cold
make margin_dac_test                                        # tests/test_margin_dac.py
```

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR instead. Any corner with a header in build/corners can be given outside it.

### Circuit

The circuit is the threshold deck `benches/blocks/sa_slicer_threshold.sp`: sa_slicer with slicer_trim at code 0 and margin_dac on xp and xn, fed through 230 Ω from a differential source around vdd − 0.15 V, clocked at 6.25 GHz through a two-stage buffer, with the tap and deserialiser loads on q and qb. There is no mismatch. The bench takes the deck as it is and replaces only its `.control` section.

### Search

A decision costs a whole clock cycle of BSIM-CMG transient (about 0.35 CPU s), so one ngspice runs a single transient over every code, 0 to 127 and then −1 to −127. In each cycle ngspice is stopped at the start of reset, the input source and the code are altered, and the run resumes. Each of the two runs starts with 30 warm-up cycles, at code 0 and again where the sign flips, because the newly selected gate line charges from zero.

Two properties of the slicer shape the search.

- The threshold depends on the previous decision. After a 1 it falls by about 1 mV at tt, 3 mV at ss_cold and 6 to 10 mV at ss_hot (a staircase of input levels up and down at code 2; 6 mV with slicer_trim alone). Every decision that counts therefore follows a 0. After each 1 the bench puts in a cycle 20 mV below, and further cycles twice as deep each time until one decides 0.
- The latch output split (outp − outn) at a fixed delay after the clock edge is linear in the input only close to the threshold, and at early delays it carries an offset of its own. At 40 ps and earlier that offset moved the root by 0.1 to 1 mV at tt. Between 50 and 70 ps it is a few microvolts, but there the split stays under 0.15 V only within about 0.1 mV of the threshold.

For each code the bench guesses the threshold from the last step that toggled the same bits (the same trailing zeros of the magnitude), moved by the change in the mean of the last four steps. It puts one cycle 0.1 mV below the guess and takes a root from the split at the latest delay still under 0.15 V, through that delay's slope. Then it puts a cycle 0.08 mV below that root and takes the root again, now from a late delay, up to four times until a cycle lands within 0.2 mV of its own root. Slopes are kept per delay and renewed whenever two cycles of a code stay small at one delay. A code takes two to three cycles. Where this fails (the first codes of each run, and some codes at major carries) the bench falls back to the decision search of the 7-bit bench: a secant root of two cycles 0.3 and 0.1 mV below, then decisions either side of it down to 0.05 mV.

The transient runs with a 2 ps step limit. A 4 ps limit made the steps about 1 % larger at tt and moved single steps by up to 0.3 mV.

We checked the quick search against the decision search on the final netlist at tt over codes 0 to 32 (`--bracket` on those codes, schematic, 2026-12-21). The quick thresholds sat up to 0.16 mV higher, drifting slowly with the code, and no step differed by more than 0.06 mV. The quick search keeps the slicer in its state after a 0 for longer than the decision search does, which explains most of the offset.

`benches/blocks/slicer_threshold.py` holds one level for cycles 2 to 5 after the operating point, while the slow nodes still move. Its absolute thresholds can therefore differ from this bench's by about a millivolt. The two were not compared code by code.

## Results

Schematic, `signoff sim signoff/rx_lane.toml margin_dac --corner CORNER` (tt, ss_cold and ff_cold, 2026-12-21), in mV. CPU is the ngspice time of the one transient. The machine was shared with other simulations, and three runs of the same search at tt took 281, 299 and 324 s, so a CPU range is given where a corner ran more than once. Cycles counts the clock cycles simulated, warm-up included, and the last column the codes that fell back to the decision search.

| Corner | range_pos | range_neg | step_max (codes) | step_error (codes) | Mean step | Smallest step | T(108) / T(−108) | Step 63 to 64 | CPU s | Cycles | Decision search |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 283.0 | 275.9 | 3.78 (126 to 127) | 1.58 (126 to 127) | 2.20 | 1.28 | 222.5 / −215.0 | 1.83 | 281 to 324 | 752 | 7 |
| ss_cold | 257.0 | 238.7 | 5.74 (126 to 127) | 3.78 (126 to 127) | 1.95 | 0.23 | 197.8 / −182.8 | 1.28 | 440 | 1172 | 26 |
| ff_cold | 263.1 | 263.1 | 3.22 (0 to 1) | 1.15 (0 to 1) | 2.07 | 1.70 | 217.5 / −217.2 | 1.87 | 225 to 257 | 591 | 0 |
| ss_hot | not finished, see below | | | | | | | | | | |

At tt and ff_cold all four rows hold. ff_cold stays within 300 CPU s, and tt is at the budget, above it when the machine is busy. The transfer bows down at small codes and up at large ones. At tt the steps run from 2.9 mV (0 to 1) through 1.8 to 1.9 mV from code 30 to 70 and rise to 3.8 mV at 127, so the largest step and the largest step error fall on the last pair. At ff_cold the degeneration holds the top steps near 2.6 mV and the first step is the largest. Steps that set bit 2 are 0.7 to 0.9 mV below those that set bit 0 near code 4, the residue of the padding in the switched-node note, and the steps into 64 and −64 stay within 0.6 mV of their neighbours.

At ss_cold the step rows fail in this run. Above code 110 the steps jump between about 1.6 and 5.7 mV from one code to the next, and 26 codes fell back to the decision search. The decision search alone, on codes 0, 16, …, 96, 104, 110, 114, 116 and 118 to 127 at ss_cold (`--bracket` on those codes, schematic, 2026-12-21), found smooth steps of 2.85 to 3.73 mV from 118 to 127 and T(127) = 255.0 mV, against 258.6 mV here. With the run's mean step of 1.95 mV that would leave a step error of about 1.8 mV, so the failure lies mostly in the quick search at the top of the ss_cold range, where slicer E's memory of its last decision is two to three times that at tt (`doc/failures/margin_dac-ss-cold-top-steps.md`). ss_cold stays open until the bench measures it cleanly.

At ss_hot the DAC fails. The run of `.venv/bin/python -m benches.margin_dac --corner ss_hot` outside signoff (2026-12-21, schematic) was stopped after 1581 cycles, with codes 0 to 111 measured. Up to code 60 (T = 135 mV) the steps stay between 1.0 and 3.5 mV, but above code 80 (T = 198 mV) they grow to 5 to 12 mV, and T(111) is already 368 mV. The search falls back to the decision search on most of those codes, and single steps there scatter by several millivolts (two even come out negative), but the growth itself is plain. The degeneration that holds the steps at tt and ff_cold is too weak at ss_hot, where the slicer's threshold shift per microamp is highest (`doc/failures/margin_dac-ss-hot-expansion.md`). A signoff run at ss_hot would also exceed signoff's 15 minutes for this bench.

The range stays above the ±80 mV rows by a wide margin, but it falls short of our own aim of about 270 mV at the weakest corner (1.2 times the highest plausible data level of 230 mV). With 15 % headroom (code 108) slicer E reaches 215 to 222 mV at tt, 217 mV at ff_cold and 183 to 198 mV at ss_cold. A larger unit would raise the range, but at tt the top step already leaves only 0.42 mV of the step error row, because the slicer's input pair expands faster at tt than at ff_cold. Before the change, the 7-bit DAC with junction geometry gave 133.2 and 132.1 mV of range at tt (step_max 3.32 mV, step_error 1.22 mV, 351 CPU s in two ngspice; `python -m benches.margin_dac --corner tt` at the previous commit, 2026-12-21, schematic).

The doubled-wire corners were not run, since no margin row asks for them.

## Fault

`tests/faults/fault_circuit.patch` enters the xn-side unit of bit 5 (N41) as 23 fins instead of 32, a slip in one device size. Every positive code with bit 5 set loses 9 of that bit's 32 units. We applied it with `git apply` to a copy of the project, netlisted again with `make netlists` and ran `.venv/bin/python -m benches.margin_dac --corner tt` there (schematic, 2026-12-21):

| Figure | Fault | Limit |
|---|---|---|
| range_pos_mv | 251.49 | ≥ 80 |
| range_neg_mv | 274.24 | ≥ 80 |
| step_max_mv | 20.60 (63 to 64) | ≤ 5 |
| step_error_mv | 22.26 (95 to 96) | ≤ 2 |

The steps from 31 to 32 and from 95 to 96 run backwards (−16.92 and −20.19 mV), and the step from 63 to 64, where bit 5 switches off, is 20.60 mV. Both step rows catch the slip, while the negative codes keep their steps (1.98 mV into −32 and 1.76 mV into −64). The search fell back to the decision search at the faulty steps, so the run took 634 CPU s. That copy still had the bench's earlier single 20 mV prime, which changes nothing at tt, where one such prime always clears the slicer's last decision.
