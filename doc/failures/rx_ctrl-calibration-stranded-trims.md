# rx_ctrl: a calibration time-out stranded the other trims

With slicer I chattering at its null at trim +16, offset_cal ended in cal_fail with trims +16, −16 and +16. Slicers Q and E had stopped after their sign step and kept the first magnitude code of the search, which left them worse than at code 0. The bench's time-out case had its chattering null at code 0, so the trims it left were 0 whatever the search did, and it could not see this.

## Cause

The three searches shared one step counter and moved on only when all three had two agreeing counts. One slicer that never agreed held the other two at their first magnitude code until the time-out, and the time-out kept every trim where it was.

## Fix

Each slicer now has its own step, and its search moves on as soon as its own last two counts agree. Calibration ends when all three have taken their seventh count, or at the 4096-word time-out, and at the time-out every trim whose search has not finished returns to 0. A search that finished keeps its code. When the three agree on the same counts, as in a clean calibration, the sequence and its 126 words are unchanged.

The unit test `test_chattering_slicer_strands_no_other_trim` (behavioural lane of tests/test_rtl_training.py, Icarus, RTL) puts slicer I's null at +16 with chatter there. On the old RTL it ended with trim_i = 16, and now trim_i is 0 while Q and E end within one LSB of their nulls. logic_bench's case calibration_timeout does the same around the model and checks the three trims, the tap and the margin.

## Bench hazard met on the way

With the searches independent, the registers case of logic_bench failed on both the characterised and the synthetic parameters. It cleared override while calibration was running against a 120 mV offset on slicer I, read registers 2 to 7 one word after another and then compared them with the ports of a later word. Slicer I now steps every 18 words or so on its own, so trim_i moved from 0 to −16 between the read and the look at the ports. Each register is now compared with the ports of the same word.
