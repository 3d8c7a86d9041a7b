# lane: word errors at ss_hot with doubled wire loads

In the signoff run of 2026-12-20 the lane at ss_hot with every wire load doubled left 37 of 160 bits wrong in data[15:0], while its eye at the DFE summer outputs was 106.9 mV. The same corner at the normal wire load, and ss_cold, tt and ff_cold at both loads, had no error. Every wrong bit is a 1 read as 0, in the I, Q and E registers alike.

## What was run

- The lane deck of that run again, with the slicer outputs, the deserialiser clocks and the load pulses saved (outside sign-off): the I and Q slicers decided all 93 compared bits of each phase right, and their outputs sat at the rails when the first register stage sampled them (dck_ib rises 128 ps after ck_i; slicer I's output moves 20 to 30 ps after ck_i).
- `benches/blocks/deser_word.py` (slicer-like inputs, clk_buf and the deser alone): 64 of 264 bits wrong at ss_hot with doubled wires, all 1 read as 0; no error at ss_hot with the normal load and none at tt with doubled wires. `benches/blocks/des_margin.sp` at ss_hot with doubled wires: 72 to 75 ps of setup and 56 to 60 ps of hold on the first stage, so the first stage is not the cause.
- deser_word again with the nets of the I register saved: the shift chain r1 to r8 carries every bit, and the enable flops lose them.

## Cause

An enable flop takes r8 through its load transmission gate while ld is high at the rising edge of its clock. ld_i comes out of clk_div8 on dck_i and rises only about 55 ps before the dck_ib edge that loads I and E. In that time the mux node x0 must rise through the load gate, against the hold gate that stays on until the local inverter has pulled ldb down (about 15 ps, while r8 sags from 0.67 to 0.50 V), and then the master latch's own loop must follow. At ss_hot with doubled wires, x0 reached 0.53 V and the master node 0.47 V at the clock edge; the keeper loop had not caught up, so the latch fell back to 0. A 0 wins the same race because its NMOS paths are stronger, which is why only ones are lost, and an enable flop that holds 0 then keeps it through later loads.

## Faster load path, not used

A faster load path in des_1to8 also won the race: the ldb inverter from 2 to 6 fins, so the hold gate lets go sooner; the load gates from 1 to 2 fins, since they pass a 1 through their NMOS alone until ldb falls; and the output inverters of r1 to r8, which drive those gates, from 1 to 2 fins. With it, deser_word gave 0 errors in 264 bits at tt, ss_hot, ss_cold and ff_cold at both wire loads (enable-flop clock to output 34.6 ps at worst, ss_hot with doubled wires, against 78 ps before), and a whole signoff run gave 0 errors in 160 bits at ss_hot with doubled wires. It was held back then because the same run found no operating point at ss_cold (doc/failures/lane-ss-cold-operating-point.md), a start-up problem that no longer applies, since the lane now starts its transient from initial conditions. It still only wins the race, so we did not apply it.

## Fix

The load now spans its edge with most of a period before it. In clk_div8 the load flop samples the decode of state 0000 on dck_ib instead of dck_i, so ld_i rises one whole cycle before the dck_ib edge that loads I and E, and falls just after that edge, together with the shift register's own outputs. The Q register's load flop takes ld_i on dck_i instead of dck_ib, so Q still loads on the dck_i edge 80 ps after I and E and the word is unchanged. The only new path is the half cycle from the counter to the load flop. The sizes in des_1to8 are unchanged.

`benches/blocks/deser_word.py` now also prints where each load pulse sits around its loading edge: ld_i_setup_ps is the loading edge less ld's rising 50 % crossing and ld_i_hold_ps the falling crossing less the edge, the worst over every load of the run, and likewise for ld_q against dck_i.

| deser_word (schematic), new clk_buf and clk_div8 | ss_hot, doubled wires | ff_cold |
|---|---|---|
| bit errors / bits checked | 0 / 264 | 0 / 264 |
| ld_i before / after the loading edge (ps) | 128.7 / 33.1 | 143.9 / 15.3 |
| ld_q before / after the loading edge (ps) | 131.3 / 30.5 | 145.9 / 14.4 |
| enable-flop clock to output, worst (ps) | 33.5 | 16.2 |

Each column is `.venv/bin/python benches/blocks/deser_word.py CORNER` (ss_hot_wire2x, ff_cold). The table at every corner and both wire loads is in doc/clocks_and_deserialiser.md. The lane itself was not rerun with this change here.
