# ctle_input: divider too weak for 400 mV at the pads

With 80 fF of coupling and 100 fF of shunt the divider came out at −8.2 dB at 100 MHz, which puts 156 mV at the CTLE side for 400 mV at the pads.

The high-pass path's series capacitor and the buffer's gates load the divider node too, but not enough to make up the difference. We raised the shunt to 125 fF for −9.2 dB, so the pads' 400 mV gives 139 mV at cinp and cinn.
