# lane: word errors at ss_hot with doubled wire loads

In the signoff run of 2026-12-20 the lane at ss_hot with every wire load doubled left 37 of 160 bits wrong in data[15:0], while its eye at the DFE summer outputs was 106.9 mV. The same corner at the normal wire load, and ss_cold, tt and ff_cold at both loads, had no error.

A rerun of that deck with the slicer outputs, the deserialiser clocks and the load pulses saved (outside sign-off) showed:

- the I and Q slicers decided all 93 compared bits of each phase right, with their outputs at the rails when the deserialiser samples them (331 mV or more from vdd/2);
- dck_ib rises 128 ps after ck_i, and slicer I's output changes 20 to 30 ps after ck_i, so the first register stage samples well inside the slicer's window;
- ld_i is high for 164 ps around one rise of dck_ib, 51 ps after its own rise and 113 ps before its fall;
- every wrong bit is a 1 read as 0, spread over both the I and the Q registers and most bit positions.

So the decisions are right and the loss is inside the deserialiser registers, in the shift chain or the parallel load, and only for ones. The block bench `benches/blocks/des_margin.sp` at ss_hot with doubled wires gave setup margins of 72 to 75 ps and hold margins of 56 to 60 ps on the first stage, so that stage is not the cause.

Not fixed yet: the row it touches (eye_height_wire2x) is a stretch row and is met; the errors stand on signoff/pending as lane_ss_hot_wire2x_errors.
