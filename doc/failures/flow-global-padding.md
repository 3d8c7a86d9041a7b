# flow: padding in global placement cost setup margin and wire

## Seen

To cut the router's pin access we padded every cell by one site on each side in both global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1 and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, `NUM_CORES=3 flow/run.sh build/flow` on a copy of d647d90, 2026-12-21). The flow took 562 CPU s in its stages against 723 s unpadded at 3 threads, and every row passed. The layout was worse, though. Setup slack at the slow corner fell from 34.3 to 26.7 ps and hold slack at the slow corner from 35.9 to 26.5 ps, and the routed wire grew from 10596 to 11242 µm (6 %).

## Cause

With the padding in global placement as well, the detailed placer's legalised HPWL came out 13 % above the global placement's, against 7 % without padding, and the routed wires were longer to match. The router's saving comes from the gaps between cells in the final placement, and the detailed padding alone gives those, as the second trial below showed.

## Fix

Only CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 is kept. In the same trial with global padding at 0 the stages took 558 CPU s, setup slack at the slow corner moved from 34.3 to 34.5 ps, the wire grew by 2.0 % to 10804 µm, and hold slack at the slow corner fell to 24.1 ps. doc/flow.md (CPU time) has the run at one thread.
