# rx_ctrl: setup missed at the slow corner

The flow runs of 2026-12-20 (`signoff sim signoff/rx_lane.toml logic_flow` with 3 cores, and `.venv/bin/python -m benches.logic_flow` run directly with NUM_CORES=2, same figures, routed layout with OpenRCX parasitics) met every row except setup at the slow corner, where 173 endpoints failed and the worst slack was −0.584 ns.

## Cause

Every block used data and err combinationally in the cycle they arrived, and the deserialiser settles them only 680 ps into the 1280 ps cycle. The worst path went from err[1] through the popcount of dfe_lms, its 17-bit accumulator and the comparison with 2^lms_shift to lms.tap[2]. prbs7_check, offset_cal and margin_scan had the same shape. dfe_lms also missed by 0.152 ns from register to register (lms.last_bit through the same logic), and reg_addr to reg_rdata missed by 47 ps under a 40 % input and 30 % output split of the cycle.

## Fix

rx_ctrl now registers data and err on word_clk before any logic uses them. The guard against words taken while the codes switch had to move with the data. A registered word counts only when the codes were steady while it was sampled and are still the same, so a code change keeps two words out of the counts instead of one. The PRBS checker's enable follows cal_en a word late for the same reason.

dfe_lms registers the summed signs of a word (tap_step and margin_step with a valid bit) and adds them into its accumulators on the next word, unless adapt has fallen or override has been set in between. The register bus is now budgeted at 30 % of the cycle on each side (384 ps input delay on reg_addr, reg_wdata and reg_write), and the read stays combinational.

The loops gain one word on the inputs and one more in the LMS. In the behavioural lane of tests/test_rtl_training.py::test_whole_training, training went from 52,732 to 54,458 words and a calibration from 119 to 126 words.

## Figures

Worst setup slack at the slow corner by path, from OpenSTA on each run's 6_final.odb, 6_final.spef and 6_final.sdc at the slow Liberty (before, the 2-core run; after, `openroad -no_init -exit build/runs/rtl_timing-sta/paths.tcl` on build/flow-rtl).

| Path | Before | After |
|---|---|---|
| lane inputs to their first register | −0.584 ns (into dfe_lms) | +0.650 ns (input register) |
| into dfe_lms | −0.152 ns (register to register) | +0.146 ns |
| into prbs7_check | −0.547 ns | +0.075 ns |
| into offset_cal | −0.545 ns | +0.041 ns |
| into margin_scan | −0.038 ns | +0.033 ns |
| reg_addr to reg_rdata | −0.047 ns | +0.031 ns |

The run after the fix (`NUM_CORES=2 flow/run.sh build/flow-rtl`, then `.venv/bin/python -m benches.logic_flow --reuse --work build/flow-rtl`, 2026-12-20) gave:

| Figure | Before | After |
|---|---|---|
| setup slack, slow | −0.584 ns | 0.031 ns |
| hold slack, slow | 0.024 ns | 0.022 ns |
| setup slack, fast | 0.049 ns | 0.281 ns |
| hold slack, fast | 0.019 ns | 0.018 ns |
| violations after detailed routing | 0 | 0 |
| flops | 329 | 364 |

The worst path left is reg_addr to reg_rdata with 31 ps to spare. The next runs from the override register through the code multiplexers and the 37-bit comparison of the codes with those of the previous word into the step counters of margin_scan, with 33 ps.
