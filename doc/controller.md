# Controller

The controller `rx_ctrl` is not built yet. This page holds the rules that its RTL and its bench must follow, so that they are fixed before the code is written. It runs on word_clk with an asynchronous active-low reset released synchronously, and holds five parts: offset calibration, the DFE tap's sign-sign LMS loop, a PRBS7 checker, a register block and the margin scan.

## Offset calibration

With cal_en set, dfe_tap and margin forced to zero and the LMS loop frozen, each trim is found by a binary search on the ones-count of 64 samples, then counted once more at the final code. A count is repeated until two counts agree on the side of 32. A saturated code that still leaves the count unbalanced ends in cal_fail, and so does a time-out of 4096 words. Calibration runs again at the code that the scan picks, before the tap adapts for the last time.

## PRBS7 checker

The checker is self-synchronising on x⁷ + x⁶ + 1 and counts an error wherever a bit differs from the XOR of the bits six and seven places back. A correct PRBS7 contains one run of seven ones in every 127 bits and no run of more than six zeros, so only a run of seven or more zeros counts as an error and drops lock. That guard is needed because the recurrence sees no error on an all-zero stream, while a stream stuck at one already fails the recurrence (1 ⊕ 1 = 0). The bench runs several whole error-free periods and expects lock with a count of zero, and runs all-zero and all-one streams and expects errors and no lock.

## Margin scan

For each of the 32 (pole, mix) codes the scan settles 64 words, adapts the tap for 1024 words and freezes it, then steps margin up over data = 1 samples and down over data = 0 samples until a miss in 8 words or the end code, which is then taken as the edge. The vertical margin is the upper minus the lower code. A step that sees no qualifying sample in 256 words, or a code that takes over 4096 words, times out and marks the code invalid. After cal_fail the scan is skipped, and if every code is invalid, scan_fail is set and the reset codes stay. Samples of slicer E in the word after any change of margin or tap are ignored, to keep DAC switching glitches out of the counts.

## Bench cases

The bench closes its loops around the model and holds at least these cases: calibration that succeeds, an offset beyond the trim range (cal_fail by saturation), a slicer that chatters at its null (cal_fail by time-out), tap adaptation to a known first post-cursor, the PRBS7 cases above, register reads and writes with overrides, a scan that finds the code of the largest margin, slicer E stuck, slicer I stuck, a model offset that changes with the mix code (the residual after the whole sequence is within one trim LSB), and a glitch sample in the first word after a margin change.
