# margin_dac: each switched-on bit loses a fixed share, so major carries step up

With degenerated 2.4 uA units and nothing else changed, each bit that was switched on lost a fixed amount of threshold whatever its weight. The loss showed as a step pattern that followed the number of bits toggled. At ff_cold the steps that only set bit 0 were 2.4 to 2.7 mV, those that set bit 1 about 0.4 mV larger and those that set bit 2 about 0.8 mV larger, and the step from 63 to 64, which clears six bits to set one, was 4.35 mV against about 2.5 mV either side. With the same pattern at the top of the range the step error row would have failed.

## Cause

A bit's switch joins its stack's top node (n5_0 for bit 5 on the xn side) to the cascode source, which falls with the integration node late in every evaluation and recovers in reset. That node carries 0.15 fF of wire whatever the bit, plus junction capacitance that does grow with the bit. When the wire load on those nodes was left out in a trial, the pattern went away (the step into 64 was 2.23 mV against 1.8 to 2.1 mV around it at tt). So the charge each switched-on node takes and returns every cycle costs a fixed amount of threshold, which is large against bit 0's weight and small against bit 6's.

## Fix

Bit k's top node on each side carries an added (2^k − 1) × 0.2 fF (0.2 fF for bit 1 up to 12.6 fF for bit 6), so the switched capacitance grows with the weight as the current does and most of the loss becomes a small gain error. With 2.4 uA units, 0.15 fF a unit left the step into 64 0.5 mV large at ff_cold, and 0.3 fF a unit made the steps that set bits 2 to 4 0.5 to 0.9 mV smaller than those that set bit 0 at tt. With 0.2 fF a unit and 2.4 uA units the steps from 57 to 70 ran from 2.3 to 2.7 mV at tt, the step into 64 included (2.48 mV). In the final DAC (2 uA units) the step from 63 to 64 is 1.83 mV at tt and 1.87 mV at ff_cold, against 1.9 mV either side, while the steps that set bit 2 near code 4 are still 0.7 to 0.9 mV below those that set bit 0 (doc/margin_dac.md, Results).

A trial at 3 uA units, 140 Ω and 0.25 fF a unit failed: its first step was 4.5 mV at tt and 5.1 mV at ff_cold, and at ff_cold the steps that set bits 2 and 3 were 0.7 mV below those that set bit 0.

The trials are schematic, from the search of `benches/margin_dac.py` on a subset of codes with the trial netlists (the decision search for every code where the 2.4 uA figures at tt are given), 2026-12-21.
