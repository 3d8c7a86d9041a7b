# deser: no operating point at ss_cold for some slicer output levels

With clk_buf driving the deser through the 50 Ω bench clocks, the operating point failed at ss_cold for five of the eight combinations of di, de and dq levels at t = 0. Dynamic gmin stepping, true gmin stepping, source stepping and ngspice's own transient fallback all failed, and every node of clk_buf and the deser ended as NaN, starting from ckp. The same decks solved at tt, ss_hot and ff_cold, and with all three inputs low at ss_cold, which is why the word check passed there while `benches/blocks/des_margin.sp` (de starts high) did not.

The NaN comes from the gate tunnelling current of the BSIM-CMG cards (igcmod = 1). With a private copy of the ss card set to igcmod = 0 the same deck converged, so the Newton steps through the 60 or so static latch loops run off to voltages where that model term overflows. The built-in transient fallback could not rescue it because its default step is 100 ns over 10 µs. Nodesets on the clock nets, a larger gmin, gminfactor = 3 and KLU each fixed some input levels and broke others.

The fix is a transient fallback scaled to this circuit, `optran 1 1 1 5p 1n 0` at the top of the control section. With it all eight input combinations solve at ss_cold, and the ordinary operating point is still tried first. The block benches that include the deser carry the same line. The whole lane needed more than that and seeds its operating point from one solved at 35 °C (doc/failures/lane-ss-cold-operating-point.md).
