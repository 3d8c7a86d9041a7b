# margin_dac bench: the first cycle after a code change is off

A version of the search that read a code's threshold from the first two cycles after the change gave roots 1 to 1.5 mV below the threshold that the decision search found later (tt, codes 3 to 8 of the 7-bit DAC with junction geometry, schematic, 2026-12-21). A settling cycle 1 mV below the guess then often decided 1.

## Cause

The bench altered the code sources 30 ps before the rising clock edge, so the switch gates, the cascode sources and the unit drains were still moving when the evaluation began. The same cycle with the codes altered at the start of reset, 65 ps before the edge, agreed with the decision search within 0.07 mV over codes 0 to 19.

## Fix

The bench now stops at 195 ps + k × 160 ps, just after the falling clock edge, to alter codes and levels, and reads the splits from 65 ps after that point. The first cycle after a change is used.
