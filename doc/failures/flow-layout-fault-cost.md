# flow: the router fault cost a whole flow in the faults check

## Seen

fault_layout held the detailed router to its first iteration (`DETAILED_ROUTE_END_ITERATION = 0` in flow/config.mk), and flow_route caught it with 749 violations in the CI run of 9b840f8. The faulted copy still ran synthesis, placement, the clock tree, global routing and a first routing pass before the bench could read anything (465 s of flow at NUM_CORES=2 on a copy, flow-layout-fault.md). The faults check as a whole has a budget of 1,000 CPU s, shared with four runs of the model bench and the other faults.

## Cause

A fault in the last stage needs every stage before it. The router's first iteration alone took 159 CPU s in the clean run (flow/run.sh at one thread, 2026-12-21), and the stages before it another 143 s.

## Fix

The fault moved to the front of the flow, and the bench now stops a flow whose setup already fails after the floorplan. The new slip removes the empty `export ADDER_MAP_FILE =` from flow/config.mk, which a tidy-up could take for a leftover. The platform's adder map then gives chains of full- and half-adder cells, and setup slack at the slow corner is −353.455 ps after the floorplan's own repair. On a patched copy of d647d90, `signoff sim signoff/rx_lane.toml logic_flow --corner tt` printed setup_slack_slow_ns = −0.3535 and flow_setup_slow missed, in 37 s of wall time and 33.8 CPU s (user and sys of the whole command, 2026-12-21).
