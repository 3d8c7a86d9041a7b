# rx_ctrl: adapted margin clipped at the end code

In the release run of 2026-12-20 (`signoff run signoff/rx_lane.toml --release`, bench lane, training in Icarus on the model at each corner) the LMS loop's adapted margin ended on code 63 at tt and ss_cold. The median level of the ones lay above slicer E's threshold at code 63 (154.2 mV at tt and 139.4 mV at ss_cold, measured at the corner), so the loop's data level was clipped, and with it the gradient the tap adapts on. At ss_cold the scan's upper edges stopped at the end code too, so the vertical margins it compared were clipped as well.

## Cause

The margin code was 7 bits of sign and magnitude, ±63 at about 2.5 mV a step. That range met the ±80 mV of the specification, but not the data level of a lane whose eye is larger than about 150 mV.

## Fix

The margin is now 8 bits of sign and magnitude, ±127 at about 2 mV a step (margin[7] is the sign). dfe_lms stops at ±127, margin_scan ends its steps at ±127 and keeps scan_margin = upper − lower as 0 to 254 in its eight bits without a sign, and register 7 takes the whole byte. The lane prints `margin_headroom_pct`, the share of the range left beyond the adapted code, and the project's own row margin_headroom holds it at 15 % or more.

A code whose edges lie beyond both end codes now takes 3,648 words from its start, 64 + 1024 words to settle and adapt and 256 steps of 10 words (`tests/test_rtl_scan.py::test_widest_code_within_time_out`, margin_scan alone in Icarus with the two-word guard of rx_ctrl, 2026-12-21). That stays inside the 4096-word time-out of a code.

The wider code adds a bit to the code multiplexers and the guard comparison (38 bits). The flow kept setup at the slow corner with 32 ps on the same reg_addr to reg_rdata path as before, and 0 route violations (`signoff sim signoff/rx_lane.toml logic_flow`, 2026-12-21, doc/flow.md), so no change to the RTL's timing was needed.

## Bench hazard met on the way

With rx_ctrl's margin port widened to 8 bits and `benches/logic/rx_ctrl_dut.svh` still declaring a 7-bit signal, Icarus connected the port without an error or a warning and dropped the sign bit. The register test then read 0x45 for an override of 0xC5, and the behavioural lane of `tests/test_rtl_training.py` saw every negative margin as positive and reported vertical margins of 181 LSB for an eye of about 110. Every testbench declaration of margin now follows the port (the test harness, `rx_ctrl_bench.sv`, `reset_tb.sv` and the unit tests).
