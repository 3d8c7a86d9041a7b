# slicer_trim: the first step is too large

The step from code 0 to code 1 was 3.8 mV while the following steps were near 2.2 mV (threshold testbench at tt, earlier schematic).

With no current, the idle side's cascode source floats up to about vdd - Vt while the working side's sits lower. The higher node dumps more charge into its integration node when that node falls, which adds to the DAC on every nonzero code.

Both sides carry a bleed of two units at all codes, so both cascode sources sit at similar levels. The first step came down to 2.5 mV with the later steps at 2.0 to 2.2 mV. The bleeds cost about 7 uA in each DAC.
