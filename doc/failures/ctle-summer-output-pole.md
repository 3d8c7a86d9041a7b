# ctle_summer: output pole with the real DFE summer load

With 40 µA units and 940 Ω loads the summer looked fine on a 2 fF stand-in load. With two dfe_summer instances on its outputs the flat code (mix 0) lost 1 dB at 6.25 GHz and the boost of every code dropped by about as much.

Each dfe_summer main pair has 96 fins a side, so the two inputs add several femtofarads, and their Miller capacitance more, to each output. We doubled the unit current to 80 µA and halved the loads to 470 Ω, which keeps the 0.15 V drop and the gain. The extra gate load on the buffer and the high-pass node then needed a smaller buffer load capacitor and retuned pole resistors.
