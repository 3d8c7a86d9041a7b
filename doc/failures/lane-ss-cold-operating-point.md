# lane: no operating point at ss_cold

The lane bench at ss_cold stopped before its transient: direct Newton, dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed, and the node voltages ended as NaN (first `signoff run`, ss_cold and ss_cold at twice the wire load). tt, ss_hot and ff_cold solved with the same deck.

Operating-point decks of the whole lane at the ss models, with only `.temp` changed, solved at 105, 85, 65, 45 and 35 °C and failed at 25 °C and below. Leakage at the slow, cold corner is small enough that nodes held only by off devices (the dynamic storage of the deserialiser and the idle sides of the DACs) are barely defined, and Newton from its zero start runs off there until the BSIM-CMG gate tunnelling current overflows, as doc/failures/deser-ss-cold-operating-point.md found at block level. More Newton iterations, a larger gmin, a shunt at every node, nodesets on iref and a transient fallback of 100 to 200 ns did not help the whole lane. Removing the iref nodeset and holding both clock legs low at t = 0 broke tt as well.

The fix is a temperature step in the bench. At corners colder than 35 °C, `benches/lane.py` first solves the same deck at 35 °C and passes its node voltages to the corner's operating point as `.nodeset` lines. From that seed, ss_cold solved at −10 °C after dynamic gmin stepping. A seed that is not a clean `name = number` table fails the run.

The seed is not robust. With the load path of des_1to8 upsized (doc/failures/lane-ss-hot-wire2x-word-errors.md) the same procedure failed again at ss_cold: the 35 °C seed solved, and the −10 °C operating point from it did not. A chain of smaller temperature steps, or a transient from a ramped supply with the clocks held, are the next things to try.
