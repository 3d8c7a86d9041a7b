# slicer_trim: current through a small reset device bends the DAC

With 2-fin reset PMOS on xp and xn, an ideal current on xn moved the threshold by 2.4 mV/uA at 2 uA, 5.3 mV/uA between 16 and 32 uA and over 10 mV/uA beyond (tt, schematic).

Most of the effect came from the drop that the DAC current makes across the reset device during reset, so the integration node starts the evaluation lower. That path is strongly nonlinear.

The reset PMOS on xp and xn went to 16 fins. The slope then runs from 1.3 to 1.8 mV/uA over 0 to 48 uA, at the price of more DAC current per mV and 1 ps of clock-to-output at ss_hot.
