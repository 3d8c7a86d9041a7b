# ctle_summer: compression at full swing

With PRBS7 at 800 mVppd straight into the pads (no channel) and the code at pole 0, mix 4, the CTLE output peaks at 210 mV, and that peak is 12 % below twice the peak at 400 mVppd (ctle_swing at tt).

The output common-mode drops are fixed at 0.10 V for the buffer and 0.15 V for the summer, so each pair's tail current is fixed against its load. A 130 mV output from the four buffer units at mix 4 already steers most of their current, and degeneration at the same gain does not help, because the gain itself is the ratio of the output swing to that drop. Behind the 14 dB channel the pads carry much less at the edges.

We have not changed the first cut. A larger drop for the summer (for example vdd − 0.2 V, with the DFE summer's input pair taking the lower common mode) or a stronger input divider would lower the compression.
