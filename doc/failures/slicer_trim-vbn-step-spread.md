# slicer_trim: units mirrored from vbn spread the step 2 to 1 over the corners

With units of 2 fins five high at vbn (about 2 uA), the mean trim step was 2.81 mV at tt, 4.12 mV at ss_hot and 2.06 mV at ff_cold, and the first step at ss_hot was 4.13 to 4.21 mV (slicer_threshold.py on the threshold testbench, schematic). The step must stay at or below 4 mV while 31 steps cover 60 mV, which leaves a spread of 2.07 to 1, and the vbn unit used all of it.

The unit current from vbn is the same at every corner, but the slicer's threshold shift per uA is not. It follows the input pair's transconductance and the reset device's resistance, both of which go with the NMOS and PMOS strength, and it moved by 1.47 times from tt to ss_hot and by 0.73 times to ff_cold.

The unit now comes from a local reference, a PMOS diode fed by eight NMOS in series with their gates at vdd. That current goes with the NMOS strength (6.1 uA at tt, 4.2 uA at ss_hot, 8.5 uA at ff_cold), which cancels most of the slicer's spread. vbn still feeds the bleeds. This departs from the plan's rule that units mirror vbn.
