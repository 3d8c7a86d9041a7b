# rx_ctrl: slicer E stuck ended training as a success

With slicer E stuck at 1 on data words, margin_scan ended training with scan_fail clear and the first code picked. In the behavioural lane of `tests/test_rtl_training.py` (Icarus, RTL) every code read a vertical margin of 127 and scan_code was 0, and the unit test asserted exactly that. An eye closed at every code would have ended the same way whenever one side kept passing.

## Cause

A stuck E never misses on the ones, so the step up ran to the end code +127, and it misses at once on the zeros, so the lower edge was 0. The scan took upper − lower = 127 as a valid opening, although only one side of the eye had been seen. Nothing asked that the first step on each side pass.

## Fix

A code is now valid only if the step at margin 0 passes on both sides, which puts the upper edge at +1 or above and the lower edge at −1 or below (`code_valid` in rtl/margin_scan.sv). A stuck E, or a lane with no opening at any code, therefore ends in scan_fail at the reset codes. The unit test now asserts scan_fail, the reset codes and tap and margin 0 (`test_stuck_error_slicer_fails_scan`, with a second test for E stuck at 0), and logic_bench's case slicer_e_stuck asserts the same around the model.

On the characterised parameters at tt the case took 76,042 words to scan_fail (`.venv/bin/python -m benches.logic_bench`, 2026-12-21, RTL in Icarus around the model).
