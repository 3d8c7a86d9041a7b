# Channel: delay taken out before the propagation fit

With each mode's delay taken as its phase delay at 50 GHz, the 14-pole fit of the remaining propagation function missed by 1.1 %. Delays read at 5, 10 or 20 GHz were worse, from 7 % to 28 %.

The dielectric's dispersion makes the phase delay fall with frequency. A delay read below about 50 GHz is longer than the wave front, so the remainder is non-causal and no set of stable poles fits it. The 50 GHz delay leaves a few tens of picoseconds of causal phase that takes many poles.

fit_section now scans the delay from the 50 GHz value down by 0 to 40 ps in 5 ps steps and keeps the best fit. The best delays are 20 ps shorter, and the 17-pole fit is within 9e-4.
