# dfe_settle: KLU saves nothing

We tried `.options klu` on the deck. At tt it gave every figure the same to the last printed digit, with the same 2053 time points and 7184 iterations in the measured run, and 31.1 CPU s against 31.8 s for the sparse solver, which is within the noise of the shared machine (`scripts/run_deck.sh`, schematic, 2026-12-21).

## Cause

Almost all of the time goes into evaluating the devices. In the measured run at tt, ngspice spent 24.0 s of 26.3 s loading the matrix, against 0.9 s factoring and 0.4 s solving it (`rusage all`).

## Fix

None. The deck keeps the sparse solver.
