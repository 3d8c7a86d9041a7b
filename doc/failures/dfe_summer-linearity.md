# dfe_summer: main pair compresses at ±150 mV input

At ±150 mV of input the output is 22 % below the small-signal gain times the input at tt, and 15 to 30 % at the other corners (dfe_summer_dc, schematic). At ±75 mV the compression is 4 to 8 %.

The cause is the output common mode, not the pair. The outputs must sit at vdd − 0.15 V ± 50 mV, so the drop across the loads is at most 0.2 V at ss, which is 0.174 V at tt once the 15 % resistor spread is taken off. The tap current takes 0.054 V of it at the largest code, which leaves the main pair a full scale of about 0.25 V differential (0.65 mA through 380 Ω). A gain of 2 on 150 mV asks for 0.3 V, beyond the point where one side of the pair is cut off. Degeneration cannot help, because gain 2 from that full scale already needs gm/Id near 16, and the pair runs undegenerated apart from 20 Ω.

There is no fix inside the leaf that keeps both the interface and the gain. Either the CTLE output must stay within about ±75 mV, or the summer's output common mode must be allowed lower, or its gain must drop to about 1 (the output stays within 6 % of linear up to about ±135 mV of output at tt).
