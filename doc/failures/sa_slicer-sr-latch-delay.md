# sa_slicer: SR latch too slow for its load

The first cut used 2-fin NAND gates in the SR latch and a 6-fin input pair with an 8-fin tail. On the clock-to-output testbench at tt (schematic), q rose 32 ps after the clock but qb fell only after 68 ps, and at ss_hot the slower output came at about 60 ps against the 40 ps budget.

Each output drives about 3 fF of tap pair and deserialiser. The second output of a NAND SR latch can only move once the first has crossed, so the small gates paid the load twice. The StrongARM itself also regenerated slowly, with outn and outp sitting near 0.4 V where the PMOS pair is weak at 0.665 V.

The NAND pull-ups went to 14 fins and the two-high stacks to 12 fins, with 1-fin feedback PMOS that only hold the state. The core was scaled up (pair 14, tail 28, latch NMOS 14, latch PMOS 6). The slower output now comes 37.5 ps after the clock at ss_hot, 38.6 ps with the input common mode 50 mV low (sa_slicer_tcq.sp, ss_hot, schematic).
