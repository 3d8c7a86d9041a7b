# flow: LMS accumulators synthesised as ripple adders

The first run of `flow/run.sh` used the asap7 platform as it comes. On the synthesised netlist the worst register-to-register path, from `lms.last_bit` through the popcount of the word's signs and the 17-bit accumulator of dfe_lms to `lms.tap`, took 2.5 ns at the slow corner against a 1.28 ns clock (OpenSTA, slow Liberty, flow/constraint.sdc). Placement and resizing brought it to 2.1 ns, and repair after the clock tree was still at −1.33 ns of slack when the run was stopped.

## Cause

The platform sets ADDER_MAP_FILE, so ORFS extracts every adder before ABC runs and maps it onto the kit's full- and half-adder cells. That gives ripple chains of FAx1 and HAxp5 cells through the popcount and the accumulator, which ABC then leaves alone and the resizer can only upsize.

## Fix

flow/config.mk clears ADDER_MAP_FILE, so ABC builds the adders from gates under its speed script. The same check on the new netlist gave 1.4 ns for that path, and the cell area after synthesis grew from 382 to 424 µm².
