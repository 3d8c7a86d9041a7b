# Word clock edges on a UI boundary

## Seen
With word clock edges placed 0.16 ps either side of a UI boundary, the measured latency came out as 36 UI where the stream was built with 37 UI, although every bit matched.

## Cause
The UI slot of an edge is rounded about the clock's mean phase, so every edge of one clock gets the same slot and no word slips. When that phase sits on the boundary itself, both neighbouring slots are equally fair, and rounding picked the earlier one.

## Fix
Nothing in the measurement changed. Flooring each edge on its own would have split the words between two slots and counted errors. The test accepts either latency but still requires zero errors and 128 bits checked.
