# ctle_input: baseline above 1 mV at the first compared bit

The review's check of R3 asks for the CTLE input's differential baseline to stay under 1 mV at the first compared bit. The lane reads 1.83 mV at tt, 1.66 mV at ss_hot and at ss_cold, and 2.08 mV at ff_cold (`ctle_in_mean_mv`, signoff run of 2026-12-20, schematic, with the summer of doc/failures/ctle_summer-boost-from-dc-cut.md).

That figure is the midpoint between the mean input on sent ones and on sent zeros over one PRBS7 period. With ISI, the midpoint also carries the sum of the other cursors divided by 126, because over a period the bits before a zero sum to one more than those before a one. The lane now also fits the input samples to a constant plus 43 cursors of the sent bits (`ctle_in_offset_mv`). The constant term is 1.49 mV at tt, 1.33 mV at ss_hot, 1.35 mV at ss_cold and 1.66 mV at ff_cold, so the ISI accounts for only 0.3 to 0.4 mV of the midpoint.

The rest is baseline wander. The coupling network is a first-order high-pass at 3.47 MHz (τ = 45.9 ns), and the lane starts from rest. The input therefore carries the low-pass of the pattern's running disparity, about 139 mV × UI / τ, or 0.24 mV for each bit of disparity. At ss_hot the running sum of the sent levels averages −9.3 bits over the compared bits. A first-order low-pass of the sent levels at that corner gives 1.9 mV of mean wander. We computed this from the run's lane.json with numpy, as a check outside the benches, and it matches the sign and size of the fitted constant.

The wander belongs to AC coupling with PRBS7, not to the start-up that R3 was about (hundreds of millivolts from a charged capacitor). To halve it, the coupling corner would have to fall to 1.7 MHz, which means twice the coupling capacitance, and start-up from rest would take twice as long (P1). We have not done that. The row stays in signoff/pending with the figures above. The eye heights and bit counts of the lane include the wander, which is about 1 % of the 139 mV swing at the input.
