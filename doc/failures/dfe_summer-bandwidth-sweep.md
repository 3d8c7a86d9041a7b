# dfe_summer: bandwidth measure out of range

The first AC sweep stopped at 200 GHz and the −3 dB measure failed with "out of interval". The gain had fallen by only 0.1 dB at 30 GHz, because each output carries about 2 fF (two slicer input pairs, the pair drains and the wire) on 380 Ω.

The sweep now runs to 2 THz. The output pole is near 230 GHz at tt, so the bandwidth that the lane sees is set by the CTLE's output resistance driving the 2.8 fF of each summer input instead.
