# clk_buf: slicer clock edges too slow at the real load

In the lane the slicer clocks rose in 26.0 ps at tt and 35.1 ps at ss_hot (10–90 %), against 15 ps at ss_hot. A slow edge stretches the StrongARM's aperture and the window in which it kicks back onto the summer output, and it slows the slicer's clock-to-output inside the DFE loop.

## Cause

Each slicer chain had two stages, the second of 7 fins, sized for 3 fF of slicer clock, and the block bench loaded ck_i and ck_ib with exactly that capacitor. The real load is two StrongARM clock pins of 64 gate fins each (the 28-fin clocked tail, the two 16-fin integration-node resets and the two 2-fin output resets) plus the wire, so the last stage drove about nine times its own input.

## Fix

Each slicer chain now has four stages of 2, 5, 10 and 22 fins. The 22-fin stage drives the two slicers at a fan-out of about three, and the taper before it keeps the 2-fin input load on ckp and ckn. An even number of stages keeps ck_i in phase with ckp and cancels the pull-up and pull-down mismatch in the duty cycle (a trial deck of the slicer chains alone at the same load gave 1.95 ps of duty error at ss_hot with doubled wires for three stages of 2, 6 and 18 fins). The two added stages cost about as much delay as the faster edge saves, so the delay from ckp to ck_i moved by under 0.6 ps and the deserialiser clocks stay where `netlist/deser.sp` needs them, without a change.

`benches/blocks/clk_buf.sp` now loads ck_i and ck_ib with the dfe level from `benches/blocks/clk_buf_load.sp`, which holds both summers, the four slicers and their DACs, and the lane's wires on the clock nets.

| Run (schematic, `scripts/run_deck.sh benches/blocks/clk_buf.sp CORNER`) | tt | ss_hot |
|---|---|---|
| ck rise before, 2 and 7 fins (ps) | 26.3 | 35.4 |
| ck rise after, 2, 5, 10 and 22 fins (ps) | 9.1 | 12.3 |
| delay from ckp to ck_i before / after (ps) | 20.3 / 20.7 | 25.4 / 25.9 |
| duty-cycle error before / after (ps) | 1.25 / 0.37 | 1.60 / 0.70 |
| clk_buf power before / after (µW) | 130 / 163 | 107 / 134 |

The "before" figures are the previous clk_buf netlist in the same deck. Every corner and wire load is in doc/clocks_and_deserialiser.md.
