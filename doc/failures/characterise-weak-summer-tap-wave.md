# characterise: tap waveform stopped on a weak DFE summer

With the DFE summer's degeneration R3 at 20 kΩ instead of 20 Ω (`tests/faults/fault_circuit_model.patch` applied to a copy of the project, then `make netlists corners channel`), `python -m model.characterise --corner tt` stopped in the tap waveform deck with "tap waveform: slot 4 decided +0.700 V, not 0 as forced". The sign-off run of this patch stopped the same way at every corner, so the model bench exited 1 and gave no eye width, although the lane it describes is plainly broken.

The deck forces the slicers' decisions before each deciding slot with 70 mV at the summer input. Two equal decisions in a row are forced against the tap, because a positive tap pushes each decision towards the opposite of the last one. The weak summer had a gain of 0.100 at tt behind the deck's 470 Ω drive, so 70 mV gave 7 mV at its output against a 58.6 mV tap at code 16, and the other slicer followed the tap. At code 16 the input would need about 1.75 V to outweigh the tap three times over, far beyond what the ctle_summer can drive. The schematic's summer has a gain of 1.81 at the same drive and a tap of 55.8 mV, which is why 70 mV is enough there (the same operating points run on their own at tt on 2026-12-21, schematic).

## Fix

The first try is unchanged (code 16, 70 mV). When one of its forced decisions is not taken, characterisation runs `tap_force_deck`, four operating points of the I summer behind the same drive (±70 mV, Q decided 1 and 0), and takes the summer's gain and its tap at code 16 from them. It then tries again at most twice, with the level set for a forced output of 3 and then 6 times the tap. The level is capped at 300 mV, where the upper input leg reaches vdd. Below that cap a weak summer is given the largest code that it can still force, with code 1 as the floor. Every decision of every try is checked. A reversed tap, an early stop or a waveform that does not settle fails on any try without another one, and so does a summer that cannot force even one LSB at 300 mV. The waveform is normalised, so a lower code still gives its shape. Holding the forced output at a fixed multiple of the tap keeps the input's residual at the deciding sample at the same share of the tap as in the first try.

`tests/test_characterise.py` covers the drive chosen from a known gain and tap, a first try that fails followed by a retry that passes, three failing tries, a summer too weak for code 1, and a reversed tap on either try. It also checks that the first try's deck and figures are the standard ones and that the summer is never measured when that try passes.

## Runs

Runs of `signoff sim signoff/rx_lane.toml model --corner CORNER` on 2026-12-21, model, with the schematic leaves of the patched copy. Every corner needed a second try, which passed at force ratio 3. The eye width row asks for at least 0.35 UI.

| Corner | summer gain | tap at code 16 (mV) | code and level of the second try | 90 % of the tap step (ps) | last entry into ±10 % (ps) | codes (pole, mix, tap, margin) | eye width (UI) | eye height at 1e-12 (mV) | characterisation CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.100 | 58.6 | 2, 219 mV | 31.9 | 104.2 | 0, 3, 1, 5 | 0 | −2.1 | 225.8 |
| ss_hot | 0.146 | 64.1 | 3, 247 mV | 41.3 | 102.7 | 1, 4, 1, 7 | 0.205 | 2.6 | 196.6 |
| ss_cold | 0.151 | 64.4 | 3, 240 mV | 37.8 | 104.5 | 0, 4, 3, 13 | none at first, 0.3746 with the centre search below | none at first | 195.7 |
| ff_cold | 0.085 | 51.5 | 2, 228 mV | 25.2 | 99.8 | 0, 1, 1, 4 | 0 | −5.6 | 246.6 |

The failed first try and the retry each took 35 to 46 CPU s, and the operating points about 1 s. The bench took 2 min 43 s to 3 min 13 s of wall time and 225 to 271 CPU s a corner.

At codes 2 and 3 the measured step is only 6 to 12 mV, and the other slicer's kickback, which does not cancel exactly between the two events, shows as a bump of 14 to 35 % of the step from about 85 ps on (2 to 4 % at code 16 on the schematic). Its size in millivolts is about the same as at code 16. It belongs to the measurement and not to the tap, so the waveform of a weak summer is rougher than the schematic's.

At ss_cold characterisation and training passed, but `model.stateye` stopped with "the eye centre and the slicers' clock crossing still differ by 0.03 ps after 12 rounds". Tracing its centre search on that run's `params.json` and `codes.json` shows the reference swinging between 2100.710 and 2100.738 ps. The eye width is 0.3808 UI at one of them and 0.3815 UI at the other, the centre map's slope there is about −2, and the secant step falls back to a plain step, which repeats the swing. The kickback bump at 88 to 104 ps lies under the eye's late edge. With that bump flattened, or with the schematic's tt waveform in its place, the search converges (0.435 and 0.412 UI). With the tap taken as settled the eye is 0.404 UI wide. So the weak summer's eye at ss_cold is 0.38 to 0.43 UI wide on the model, above the row. The summer has its largest gain there, and the pulse peak is 22 mV against 1.1 mV rms of noise. This patch is therefore caught by the eye width at tt, ss_hot and ff_cold, and not at ss_cold.

The centre search now bisects once two crossings bracket the centre, and when the bracket is narrower than its 0.02 ps tolerance it takes the narrower of the two eyes, because the centre moves in steps of the eye's phase grid and may have no fixed point (`model/stateye.py`, `centred_eyes`, with a test of both orders of the two widths). With it the same bench at ss_cold on the patched copy gave an eye width of 0.3746 UI (`signoff sim signoff/rx_lane.toml model --corner ss_cold`, 2026-12-21, model), a measured value that meets the row, and on the schematic 0.65248 UI as before.

## Schematic unchanged

On the schematic the first try passes at every corner, and the decks and results are those of before the change. `signoff sim signoff/rx_lane.toml model --corner tt` and `--corner ss_hot` on 2026-12-21, before and after the change, wrote byte-identical `tap_wave.sp` and `tap_wave.dat` and the same `params.json`. The eye width was 0.634894 UI at tt and 0.600541 UI at ss_hot and the eye height 151.905 and 111.466 mV in both runs (model, schematic). Characterisation took 124.3 and 187.3 CPU s at tt and 150.5 and 126.2 CPU s at ss_hot, before and after. The decks are the same, so the spread comes from the shared machine. The same bench at ss_cold and ff_cold after the change also passed on the first try, with eye widths of 0.65248 and 0.604513 UI (model, schematic).
