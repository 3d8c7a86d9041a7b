# Channel: characteristic admittance fit pinned at DC

The first vector fit of the trace's modal characteristic admittance missed by up to 0.5 (on a normalised value near 1) at every frequency above 100 MHz.

The admittance of a line with series resistance and no DC leakage goes to zero at DC like the square root of f. We had scikit-rf enforce the DC point, and with a constant term in the fit it does that by moving the constant, which then no longer matches the high-frequency value of about 1.

We now fit the admittance from 1 kHz up without the DC point (largest error 2.5e-3). The DC point is still enforced for the propagation function, whose DC value is exactly 1.
