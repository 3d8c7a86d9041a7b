# margin_dac bench: a 3 mV prime does not clear slicer E's last decision at the slow corners

With junction geometry the bench's search stalled at ss_hot and ss_cold. Codes that the search should close in two or three cycles took 11 to 15 decisions each, and single steps came out up to 1 mV off. At ss_hot, code 2, a cycle 0.4 mV below the threshold that the decision search had found still decided 1 three times running, each after a cycle 3 mV below.

## Cause

Slicer E's threshold depends on its previous decision far more than the 7-bit bench assumed (0.07 mV at tt, measured without junction geometry). A staircase of input levels, one cycle a level, up in steps and then down again, switched to 1 and back to 0 at these levels (schematic, 2026-12-21, the threshold deck with the final margin_dac, the staircase built on the bench's cycle):

| Corner | Code | Up to 1 at (mV) | Down to 0 at (mV) | Width (mV) |
|---|---|---|---|---|
| tt | 0, slicer_trim only | 0.5 | −0.5 | 1.0 |
| ss_hot | 0, slicer_trim only | 3.0 | −3.0 | 6.0 |
| tt | 2 | 5.4 | 3.9 | 1.5 |
| ss_cold | 2 | 5.75 | 2.5 | 3.25 |
| ss_hot | 2 | 9.5 | 0.0 | 9.5 |

The first two rows have no margin DAC, so most of the memory is the slicer's own. (The tt row at code 2 is from the first 8-bit netlist, with the 7-bit DAC's reference and no degeneration.) The bench primed with a single cycle 3 mV below the threshold after each 1, which at ss_hot left the latch in its 1 state.

## Fix

The prime after a 1 is now 20 mV below the threshold. With it the search resolved codes 0 to 29 at ss_cold and codes 0 to 21 at ss_hot in two to four cycles each, with steps smooth to about 0.1 mV. A prime of 60 mV made the search faster above code 40 at ss_hot but left single steps up to 0.8 mV off, so 20 mV was kept. Above code 49 at ss_hot most codes still fall back to the decision search, which costs 15 or more cycles a code there (see doc/margin_dac.md, Results).

The memory itself belongs to sa_slicer and is not changed here. In the lane it makes slicer I and Q lean towards their previous decision, two unit intervals earlier, by up to several millivolts at ss_hot.
