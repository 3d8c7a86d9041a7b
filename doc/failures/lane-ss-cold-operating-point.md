# lane: no operating point at ss_cold

The lane bench at ss_cold stopped before its transient: direct Newton, dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed, and the node voltages ended as NaN (first `signoff run`, ss_cold and ss_cold at twice the wire load). tt, ss_hot and ff_cold solved with the same deck.

Operating-point decks of the whole lane at the ss models, with only `.temp` changed, solved at 105, 85, 65, 45 and 35 °C and failed at 25 °C and below. Leakage at the slow, cold corner is small enough that nodes held only by off devices (the dynamic storage of the deserialiser and the idle sides of the DACs) are barely defined, and Newton from its zero start runs off there until the BSIM-CMG gate tunnelling current overflows, as doc/failures/deser-ss-cold-operating-point.md found at block level. More Newton iterations, a larger gmin, a shunt at every node, nodesets on iref and a transient fallback of 100 to 200 ns did not help the whole lane. Removing the iref nodeset and holding both clock legs low at t = 0 broke tt as well.

A first fix seeded the corner's operating point with the node voltages of the same deck solved at 35 °C (`.nodeset`). It solved at −10 °C on one machine and failed on another from the same deck, and it failed again on the first machine once the load path of des_1to8 was upsized (doc/failures/lane-ss-hot-wire2x-word-errors.md), so it was not a fix.

## Fix

The lane never solves its operating point at the corner. `benches/lane.py` solves the same deck at 35 °C, where every corner's process has solved, writes every node voltage as a `.ic` line, and starts the corner's transient with `uic`. The bias nodes that settle over tens of nanoseconds (vbn, vcm_in and vcm_sum behind their decoupling capacitors, and the AC-coupled CTLE input on its 200 kΩ bias) are taken instead from an operating point of bias_gen alone at the corner, a four-device circuit that solves at once. The BSIM-CMG devices' internal nodes can't be reached by `.ic`, so they start at zero. The kick that this gives the CTLE input decays with its 41 ns corner, and the bench prints what is left at the first compared bit as `ctle_in_cm_error_mv`.

A trial at ss_cold (30 UI, outside sign-off) started without error and left the CTLE input's common mode 6.0 mV below vcm_in after 1 ns.

With junction geometry on every device that kick grew to 13 to 15 mV at tt, so the transient no longer uses `uic`. ngspice solves the initial point with every node held at its `.ic` value, which sets the internal nodes as well, and it solves at ss_cold because only those nodes are free (doc/failures/ctle_input-cm-error-junctions.md).
