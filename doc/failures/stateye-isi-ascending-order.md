# Model: adding the small ISI terms first saved too little to keep

`stateye.isi_distribution` adds the ±level terms of a phase from the largest down, so the array reaches its full length after a few terms and every later term runs over all of it. It takes most of the 32 eye-centre phases that every training works out. We tried adding the terms from the smallest up, which keeps the array short for most of the terms.

## Result

On 61 victim rows of tests/cases/params_tt.json at pole 0, mix 4 (39 terms a row on average), the smallest-first order took 111 to 117 µs a row against 133 to 148 µs largest first, about 20 % less (throwaway script, 2026-12-21). The distributions were the same to the last bit there, because with 53 or fewer terms every sum is an exact multiple of a power of two and no bin rounds.

## Cause

The order only decides whether the rows are short early or late, and at about 1,400 bins a row the numpy calls of each term cost about as much as the bins. With more than 53 terms, or a base that was already rounded, the order changes the rounding and with it the last bits of the bathtub.

## Fix

None. The largest-first order stays, so the result does not rest on a count of terms, and the gain of about 0.3 CPU s a training did not pay for a second path. The in-place form with one halving at the end (doc/controller.md, Simulation speed) is kept.
