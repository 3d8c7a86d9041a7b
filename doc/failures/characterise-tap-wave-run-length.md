# characterise: tap waveform run refused as stopped early

The first run of the tap waveform deck at tt (`model/characterise.py`, 1.92 ns transient) decided every slot as forced, but the reading failed with "transient stopped at 1.92e-09 s". The check asked for a whole waveform span (160 ps) after the clock crossing of the last forced slot. That slot is the other slicer's sample one UI after the last deciding slot, so the check asked for 80 ps more than the deck runs, and more than the waveform needs.

The check now takes the last deciding slot, once from its nominal crossing before the decisions are read and once from its measured crossing before the waveform is cut. The same table then gave 34.6 ps to 90 % in both directions. `tests/test_characterise.py` builds a table that stops one slot after the last decision and expects the same error.

The test table itself first had a clock whose edge sat on the wrap of its phase, so a rounding of the phase moved one crossing by 0.24 ps and the recovered waveform by 1 % on its edge. Its clock is now continuous at the wrap.
