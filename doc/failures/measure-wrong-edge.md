# Eye measured on the wrong clock edge stays open

## Seen
A synthetic lane was sampled on the falling edges of ck_i and ck_ib instead of the rising ones. We expected a closed eye, but the I eye read 60 mV against 180 mV on the right edge, and the Q eye 42 mV against 120 mV.

## Cause
The label search picks the bit offset of each phase on its own. On the wrong edge the summer still carries the neighbouring bit at half height, so the search lines the samples up with that bit and finds a smaller but open eye.

## Fix
The test now asserts the exact eye on both edges (180 and 120 mV on the right one, 60 and 42 mV on the wrong one). A swapped edge is caught by the changed figure rather than by a negative eye, and a lane reading should not be taken as a proof of the sampling edge on its own.
