# agreement: alignment biased by an unnormalised correlation

The first form of `benches/agreement.py` aligned the model's summer waveform to the transistors' by the largest plain dot product over the lags. Its known-answer test, a copy of a synthetic lane delayed by 0, 5 and −3.5 ps, came back 1.55 ps late in every case.

## Cause

A plain dot product also grows with the energy of the shifted window, which changes with the lag, so its peak is not at the true delay unless the waveform is stationary. The synthetic lane's held samples made the error large; a real lane would hide a smaller one.

## Fix

Each shifted window is normalised by its own norm (by running sums, with the products taken by FFT), and the transistor waveform is built on the fine grid from each summer where its own slicer samples, before the comparison. The test now finds each delay within 0.3 ps.
