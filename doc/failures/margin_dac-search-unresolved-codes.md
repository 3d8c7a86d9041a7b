# margin_dac bench: codes left without a threshold at ff and 105 °C

An early version of the margin_dac bench left some codes without a threshold at both ff crossings at 105 °C and 0.665 V (`margin_unresolved` at codes 2, 8, −56, −57 and −60 with low passives, and at 4 and −48 with high passives; `make crossed-corners`, 2026-12-20, schematic). The thresholds it did find stepped evenly by about 2.4 mV, so the DAC was fine and the search was at fault: it gave up on a code before it held one decision of each value.

The search was reworked before the final runs. It now starts from the neighbouring threshold plus the recent mean step, widens until it holds a 0 and a 1, and only then halves (doc/margin_dac.md, Search). With it every code resolved at all four locked corners and at all four crossings. We did not isolate which part of the rework removed the failure.
