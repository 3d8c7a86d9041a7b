# lane: B sources in the seed solve moved the deserialisers' start-up state

The first trial of the breakpoint-free stimulus drove the transmitters and clocks from B sources in both of the lane's decks, the seed operating point at 35 °C and the transient. At tt and 3 ps it took 5556 time points against 7969 for the PWL V sources, and its summer samples agreed with the bench as it was within 1.29 mV. Three data bits and two err bits still differed, all in the second word, which the deserialisers load before the first sent bit has reached the slicers (schematic, tt, 2026-12-21, the transient rerun from the bench's own codes and phase as described in doc/lane_step.md).

## Cause

The seed solve itself had moved. With the B sources the channel's input nodes solved to exactly 0.35 and 0.175 V, where the solve with the V sources had ended up to 63 µV away. That was enough for the solve to leave the shift registers of des_1to8 I and E in other states. Of the 1205 initial conditions, the 66 that moved by more than a millivolt were all nodes of those two registers, and they moved by 0.34 to 0.70 V. The registers' flops are bistable at the operating point, so either state is a valid solution. The first words shift out what the registers held at the start.

## Fix

The seed deck keeps the PWL V sources. The operating point has no time steps, so the form of its sources costs nothing there, and it lands on the registers' usual start-up state. The transient alone runs on the B sources. Started from the same initial conditions, the same tt run gave every data and err bit equal and the samples within 1.30 mV, with the same 5556 time points.
