# margin_dac: top steps of 10 mV at ss_hot with units from vbn

With 1.6 uA units mirrored from vbn, the margin DAC met every row at tt (range +161 and -163 mV, largest measured step 3.4 mV) but at ss_hot the range ran to 295 mV and the step from code 62 to 63 was 10.2 mV, against 5 mV (slicer_threshold.py, ss_hot, schematic).

Two effects add up at ss_hot. The slicer's threshold shift per uA is 1.47 times its tt value, and beyond about 110 mV the input pair at 0.515 V common mode runs out of linear range, so each further uA moves the threshold more.

The units now come from the strength-tracking reference of slicer_trim, a quarter of it each (1.5 uA at tt, 1.0 uA at ss_hot). The full range then sits near 150 mV at every corner, inside the pair's linear range at ss_hot.
