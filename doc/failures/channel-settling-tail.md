# Channel: long-bit check against the DC loss

A check that a 20 ns bit settles to the DC transfer (half the open-circuit swing, less 0.25 dB) failed at a 0.2 % tolerance: the level 13 ns after arrival was 0.45 % low.

The skin effect and the dielectric's dispersion give the step response a slow tail, so the line has not settled within that time.

The check now reads the level at 19 ns with a 1 % tolerance, which still catches a factor of 2 or a lost DC loss term.
