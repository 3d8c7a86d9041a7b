# clk_buf: deserialiser clock too early for balanced margins

The first deserialiser clock chains had four stages, two more than the slicer chains, so dck_ib rose only 8 to 17 ps after ck_ib. A bisection of the data change time in `benches/blocks/des_margin.sp` (tt) gave 45 ps of setup margin but 86 ps of hold margin against the slicer window of 20 to 45 ps, so the I and E registers sampled well before the middle of the valid window.

The cause is that the valid window of di (ck_i rise + 45 ps to the next rise + 20 ps) is centred about 112 ps after ck_i, while dck_ib rises at 80 ps plus the extra chain delay. We lengthened both deserialiser chains to eight stages (1, 1, 1, 1, 2, 3, 6 fins, then 14 or 24 fins for the load), which puts dck 25 to 28 ps behind the slicer clocks at tt. A seven-stage trial was rejected because an odd count inverts the clock.
