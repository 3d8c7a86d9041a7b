# des_1to8: operating point needed source stepping with dynamic flops

With dynamic C2MOS flops the shift register and enable flops held their state on floating nodes whenever a latch was opaque. At the operating point those nodes have no DC path, and ngspice reached a solution only after dynamic and true gmin stepping had both failed and source stepping took over. The same flops in clk_div8 found no operating point at all (see the clk_div8 note).

The fix was the same static transmission-gate flop with keepers, at the cost of 16 devices a flop instead of 10. The operating point of the whole deser now converges in dynamic gmin stepping.
