# slicer_trim: a shared node switched to one side offsets the slicer

The first DAC summed all binary cells on one node and steered it to xp or xn with two sign switches. On the threshold testbench at tt (an earlier schematic), code 0 put the threshold at -42 mV instead of 0.

The shared node carries about 0.3 fF of wire and drain capacitance. The sign switch hangs it on one integration node only, and the StrongARM is very sensitive to load imbalance there: 0.15 fF on xn alone moved the threshold by 26 mV.

Each side now has its own cascode and its own set of cells, switched by the same magnitude bits, so both sides always see the same devices. The sign only chooses which side's cells get their gate bias. Codes +0 and -0 now give the same threshold.
