# rx_ctrl: a flop without reset that no check saw

With `trained <= 1'b0` removed from margin_scan's reset branch, logic_reset still printed 0 unknown outputs in 512 words, Verilator's lint stayed clean and Yosys synthesised the controller without an error. In silicon such a flop powers up at either value, and with trained at 1 the LMS loop would run after a failed calibration or scan.

## Cause

In simulation trained starts unknown, and the only logic that reads it is an `if` (the lms_adapt and lms_clear terms), which Icarus takes as false on an unknown condition. No output ever shows the unknown, however long the test runs. Yosys is no help either: read_slang only warns that the asynchronous load value is missing, and in one version of margin_scan `synth` went further and folded the unreset flop into the constant 1, so the synthesised netlist held no flop for trained at all and a check on it alone would have passed.

## Fix

`make rtl` now writes the netlist twice, after `proc` (build/rtl/rx_ctrl_proc.json) and after `synth` (build/rtl/rx_ctrl_synth.json), and `benches/logic/reset_check.py` fails if any flop or latch in either lacks an asynchronous reset or set to 0 or 1 on a pin that is not tied off. After proc the unreset trained is a plain `$dffe`, so the check names it. tests/faults/reset_removed.patch plants the fault, and `tests/test_reset_check.py` applies it to a copy and shows that `make rtl` fails on it.

logic_reset also gains a run through a whole training (no register writes, slicer E agreeing with slicer I below margin 20), so that the reset test reaches the last adaptation and the LMS loop. That run does not catch the planted fault either, for the reason above, so the structural check is the one that does.
