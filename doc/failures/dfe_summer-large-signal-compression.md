# dfe_summer: pulse responses compress at 800 mVppd

Characterisation (`python -m model.characterise --corner NAME`) checks that the front end's pulse response through the channel at 800 mVppd is twice the one at 400 mVppd, within 5 %, at three codes. On 2026-12-20 it was not, at any locked corner (schematic):

| Corner | pole 0 mix 4 | pole 0 mix 7 | pole 3 mix 0 |
|---|---|---|---|
| tt | 1.899 | 1.937 | 1.848 |
| ss_hot | 1.940 | 1.957 | 1.922 |
| ss_cold | 1.874 | 1.919 | 1.816 |
| ff_cold | 1.880 | 1.935 | 1.798 |

At 400 mVppd the transient pulse agrees with the one that the `.ac` response predicts within about 2 %, so the model, which is built from `.ac`, overstates the 800 mVppd pulse peak by 4 to 13 %.

## Cause

A probe run at tt, pole 3 mix 0, took the ratio at each stage: exactly 2.000 at the pads, the CTLE input and the high-pass path, 1.986 at the buffer output, 1.964 at the CTLE output and 1.848 at the DFE summer output. The DFE summer's main pair, with about 88 mV differential at its input, does most of the compressing. Its split tails carry only 20 Ω of degeneration, so its linear range is that of a bare pair at gm/Id near 16.

## Attempt

More degeneration was tried in a copy of the netlist (characterisation only, no lane run):

| R3 | tt ratios (p0m4 / p0m7 / p3m0) | ff_cold ratios | pulse peak p0m4 at tt |
|---|---|---|---|
| 20 Ω (as built) | 1.899 / 1.937 / 1.848 | 1.880 / 1.935 / 1.798 | 128.2 mV |
| 60 Ω | 1.916 / 1.949 / 1.874 | 1.902 / 1.947 / 1.836 | 117.7 mV |
| 120 Ω | 1.933 / 1.960 / 1.900 | 1.922 / 1.959 / 1.873 | 104.7 mV |

Even 120 Ω, which costs 18 % of the pulse peak, leaves pole 3 mix 0 at the edge of the band at tt and outside it at ff_cold, because the CTLE buffer and summer add about 2 % of their own. The design is unchanged and the case stays open on signoff/pending (`large_signal_ratio`). The next step is a main pair with more overdrive at the same current, or a lower DC gain ahead of the summer at the high-gain codes, and in the meantime the lane bench's model_error_pct measures what the compression costs the model at the trained codes.
