# characterise: no operating point for the front end with the slicer DACs at ss_cold

At ss_cold the front-end deck of `model/characterise.py` (bias_gen, rx_term, the ctle level and the whole dfe level, slicer clocks held low) found no operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed with "trouble with node iref", and every node ended as NaN. Raising `itl1` to 500 did not help, and neither did node sets from the same deck solved at 35 °C (without KLU, which refuses node sets on nodes that touch only sources). The same deck solved at tt, ss_hot and ff_cold, and at ss at 35 °C.

The trouble is in the slicers' trim and margin DACs. Without them the front end solves at every corner, and a slicer with its DACs solves on its own at ss_cold. At code 0 most DAC branches are switched off, and their nodes are held only by leakage, as in the lane (doc/failures/lane-ss-cold-operating-point.md).

The DACs hang on the slicers' integration nodes, behind the reset switches that hold those nodes at vdd while the clock is low. They do not load the summers, so we leave them off the front end for the `.ac`, `.noise`, tap and large-signal decks, and the clock deck too, since they carry no clock load. This also takes about two thirds of the front end's devices out, which is what kept the 32 codes by `.ac` inside the CPU budget (4.8 CPU s a code with the DACs, 1.5 s without, at tt).

Every run checks the shortcut. At pole 0 mix 4 the whole dfe level and the bare one are run by `.ac` on every tenth grid point, and the run fails if they differ by more than 0.1 % of the peak. At corners colder than 35 °C both run at 35 °C. The gap was 2.5e-6 of the peak at tt and 3.4e-6 at ss and 35 °C (`python -m model.characterise --corner tt` and `--corner ss_cold`, schematic).

The slicer threshold decks keep their DACs. Each round spent most of its time in gmin stepping, so every case is solved once at its first guess and every round takes those node voltages as node sets. Node sets from code 0 for every case were cheaper but left the copies at trim code 16 without an operating point at ss_cold.
