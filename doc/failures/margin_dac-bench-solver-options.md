# margin_dac bench: KLU and looser Newton tolerances save nothing

We ran the bench's search over codes 0 to 15 at tt with the B-source clock (107 cycles, `rusage all`, schematic, 2026-12-21) with each of three option lines placed ahead of the control section:

| Options | Time points | Newton iterations | Thresholds against the default |
|---|---|---|---|
| none (Sparse 1.3) | 8905 | 28954 | |
| `.options klu` | 8905 | 28953 | within 0.0001 mV |
| `.options reltol=2e-3` | 8905 | 28479 | within 0.007 mV |
| `.options vntol=1e-5 abstol=1e-10` | 8905 | 28189 | within 0.008 mV |

The CPU times of these runs (21 to 27 s) differ by the machine's load alone.

## Cause

Device loading takes 26.8 s of the 29.4 s transient and the matrix factor and solve 1.25 s, so even a free solver would save 4 %. A cycle costs about 3.25 Newton iterations a time point, and a point can't take fewer than two, but neither tolerance brought it below 3.17, a saving of 2.6 % at most. Most iterations come from the nodes that swing by tens of millivolts a step around the clock edges and the regeneration, where a looser tolerance barely changes the count.

## Fix

None. The bench keeps the default solver and tolerances.
