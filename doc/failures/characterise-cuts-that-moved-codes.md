# characterise: CPU cuts that moved the figures or the trained codes

To cut the CPU time of characterisation we tried a 2 ps maximum step in the two decks that use 1 ps, the slicer threshold decks (90 ps each, 60 a run) and the tap waveform deck (1.92 ns of the whole dfe level). Both were run at tt with `benches/characterise.py` on the schematic leaves, and rx_ctrl was trained on the model from the parameters as the `model` bench does.

The slicer decks ran at half the CPU time, and the threshold of i_0 moved by under 1 µV. The trimmed cases did not hold. Slicer I at trim +16 moved from 43.675 to 45.425 mV and at −16 from −43.925 to −45.425 mV, so the trim step rose from 2.7375 to 2.8391 mV a code (3.7 %) and the margin step by 2.9 %. With those steps training found mix 4, tap 15 and margin 67 instead of mix 3, tap 17 and margin 73, and the model's eye closed from 0.6349 to 0.5833 UI. The trim DAC's current moves the integration nodes during regeneration, which a 2 ps step follows less well than the untrimmed slicer.

The tap waveform deck ran at 0.45 of the CPU time. Its 90 % time moved by 0.04 ps, the tap step by 0.14 % and s(UI) from 1.0079 to 1.0056, where the other slicer's kickback begins. Training on the parameters of a 1 ps run with only the tap waveform taken from the 2 ps run gave margin 72 instead of 73, with every other code the same.

Both decks keep the 1 ps step. The tap waveform deck uses KLU instead, which moved the tap step by 1e-5 and the waveform by 2e-6 and left every code as it was (doc/model.md).

KLU in the pulse decks took 0.6 to 0.9 of the CPU time of ngspice's own solver at tt. It moved the 800 mVppd pulse peak at pole 0 mix 4 from 133.819 to 133.813 mV and the compression coefficient by 2e-4, so the front end at every code moved by 2e-5 of its peak. At ff_cold training then found tap 17 instead of 18. Training on the parameters of the run with ngspice's own solver, with only the front end and the pulse figures taken from the KLU run, gave tap 17 as well, and with only the tap waveform and the clock delay taken from it, tap 18. The pulse decks keep ngspice's own solver.

In the same work we skipped ngspice's first Newton attempt in the pulse decks, the tap's operating points and the slicers' operating points. In the first two it saved under a second a deck and moved the figures by up to 2e-5 (the 800 to 400 mVppd ratio at pole 1 mix 7 and the tap step), so they keep the attempt. In the slicers' decks it left the SR latch of slicer I at trim +16 at its midpoint at ss_hot, where the full attempt had latched it, and that moved the threshold by one 0.5 mV step of the bisection, so they keep it too.
