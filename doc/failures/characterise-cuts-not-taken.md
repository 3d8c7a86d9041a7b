# characterise: CPU cuts that were measured and not taken

While cutting the CPU time of `benches/characterise.py` we measured the following on the decks of a run at commit 43f39e7, each rerun on its own with `rusage` in its control block. The counts are ngspice's own (Newton iterations and transient time points), which do not depend on the machine's load. Only breakpoint-free sources in the tap waveform deck and the order of the `--threshold` search were kept (doc/model.md).

## Slicer decks

The slicer operating-point decks spend 500 iterations in the first Newton attempt at every case and corner, which fails, and about 270 more in gmin stepping. With `.options noopiter` they took 178 to 294 iterations at tt and 165 to 536 at ss_cold instead of 678 to 772. Rerunning the 44 transient decks of each of those two corners on the new node sets changed no decision. A whole characterisation did, though. At ss_hot the threshold of slicer I at trim +16 moved from 43.175 to 42.675 mV, so the trim step fell from 2.68281 to 2.66719 mV a code, and at ss_hot with doubled wires it moved from 42.675 to 42.425 mV. The trained codes stayed the same at all six corners, but the thresholds did not, so the operating-point decks keep the first attempt. Gmin stepping after a failed attempt starts from where that attempt stopped, and at ss_hot the two paths leave slicer I's SR latch in different states (as recorded in characterise-cuts-that-moved-codes.md for the same cut).

We then moved the slicer clock's edge 18 ps earlier and made it breakpoint-free, since the first 20 ps of each 90 ps transient only hold the operating point. Over the 44 transient decks at tt this took 3610 time points and 10,432 iterations instead of 4553 and 12,573, but 3 of the 44 decisions flipped. The last rounds of the bisection sit within 0.25 mV of the threshold, where the latch has not resolved by the read instant (outputs of 0.018 to 0.07 V at 85 ps), so any change in the time steps can flip them. Rerunning the same deck gives the same output to the last digit, so the decks keep their time steps exactly.

Ending the 44 transients at the read instant (85 ps) instead of 90 ps saved 2.4 % of their iterations at tt and flipped nothing there. It changed every deck's time steps from the start, though, because ngspice's first step follows the stop time (a thousandth of it here), and the outputs at 85 ps moved by up to 2.6 %. The decks keep 90 ps.

## Transient steps

With breakpoint-free sources the tap waveform deck took 4349 iterations at a 1.5 ps step and 3474 at 2 ps, against 6006 at 1 ps. s(UI) moved from 1.00791 to 1.00576 and 1.00648, and the normalised waveform by up to 0.020 and 0.030. That is as far as the 2 ps run that moved the margin code. At 1.25 ps the deck took 4800 to 5029 iterations at the six corners instead of 5819 to 6040, and at tt it moved s(UI) from 1.00792 to 1.00725, the tap step by 4.5e-4 and the waveform by up to 0.013. Training on the parameters of commit 2add315 with only the tap waveform taken from the 1.25 ps runs kept the codes at tt, ss_hot and both doubled-wire corners, but moved the margin code at ff_cold from 67 to 68 and the tap at ss_cold from 15 to 16. The deck keeps its 1 ps step.

A breakpoint-free clock in the clock-path deck took 575 transient iterations instead of 630 (179 time points against 197), and the slicer clock's rise time moved from 10.61 to 10.41 ps and the delay by 0.01 ps (at a 1 ps step they are 10.35 ps and 25.95 ps). Run side by side twice with the deck as it is, it took 6.99 and 6.63 CPU s against 6.50 and 6.94, since most of the deck's time is its operating point. With the breakpoint-free clock at 3 and 4 ps the delay moved by 0.33 and 0.84 ps. A breakpoint-free transmitter in a pulse deck took 1652 iterations instead of 1676 and moved the 800 mVppd pulse peak at pole 0 mix 4 by 2.4e-4. Neither saving is worth a change in the figures, so both decks keep their PWL sources.

## Operating points of the front end and the clock path

The clock-path deck's operating point takes 716 iterations by dynamic gmin stepping after `noopiter`. With the first Newton attempt it took 817, by source stepping 1409, by ten gmin steps 1647, and with `gminfactor` at 100 and 1000 it took 613 and 582 but ended on different singular-matrix warnings, so the point it finds may differ. The same options on the front end at pole 0 mix 4 and pole 3 mix 7 took 95 and 132 iterations with `gminfactor` 100, 110 and 135 with the first attempt and 146 and 196 by source stepping, against 73 and 107 as it runs now.

Node sets from the front end's operating point at pole 0 mix 4, given to the `.noise` deck without `noopiter`, raised its iterations over the 32 codes from 4249 to 6768.

Saving only the written vectors (`save`) in the tap waveform and pulse decks gave the same data and no change in CPU time.

## How far the front end may move

To see how much room the pulse, `.ac` and `.noise` decks have, the front end's response at every code was scaled by 1 ± 2e-5 and 1 ± 2e-4 in the parameter files of commit 2add315 at tt and ff_cold, and rx_ctrl was trained on each (`benches.train`, seed 1). At ±2e-5 every code stayed. At ±2e-4 the codes moved in both directions: at tt the margin code went from 73 to 72 for either sign, and at ff_cold from pole 0, mix 3, tap 18 and margin 67 to mix 4, tap 14 and margin 63 (down) and to margin 68 (up). A change of the front end's gain of a few 1e-4 therefore moves trained codes, so no cut that moves the pulse figures by that much (a larger step, KLU or breakpoint-free sources in the pulse decks) can keep them.
