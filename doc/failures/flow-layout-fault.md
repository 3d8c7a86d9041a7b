# Layout fault that only the echoing row could see

## Seen
fault_layout typed the derate in flow/constraint.sdc as 0.995 and 1.005. The bench read the derate back from 6_applied.sdc and flow_derate failed, but nothing in the layout changed, so the fault showed only that the bench repeats a constant. A wrong clock period would have passed every flow row in the same way, because the bench never read the period back.

## Cause
The bench judged the layout by slack and one count from the router's log, and the fault was aimed at the one figure that copies a line of the SDC.

## Fix
The fault now stops the detailed router early (DETAILED_ROUTE_END_ITERATION in flow/config.mk), and the bench counts the markers in the router's DRC report, checked against the router's log. On a copy at NUM_CORES=2 (2026-12-21, RTL, `flow/run.sh build/flow` then `benches.logic_flow --reuse`) it left 956 violations and failed flow_route, in 465 s against 642 s for the clean flow. The bench also prints period_ns from 6_final.sdc, held by the row flow_period.

The first try, `DETAILED_ROUTE_END_ITERATION = 1`, meant as one pass of the router, ran two, because the router counts its iterations from 0. It still failed flow_route (77 violations) but saved only 58 s, so the fault uses 0.
