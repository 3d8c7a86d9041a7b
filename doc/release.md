# Release run

The release bars were run once, on 2026-12-20 from 21:35 to 22:18 UTC, on commit 2e4eaa2 (`signoff run signoff/rx_lane.toml --release`, 8 cores shared with one long lane run). The documents, the Makefile's default for FLOW_HOME and signoff/pending were edited while it ran. Its last line was:

```
SIGNOFF FAIL rx_lane (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

| Check | Result | Time |
|---|---|---|
| lock | 2 of 2 items passed | 0 s |
| spec | 23 of 24 items passed | 1774 s |
| faults | 4 of 4 caught (fault_logic, fault_circuit_model, fault_circuit, fault_layout) | 781 s |
| logic, liberty, arcs, reference, rebuilt, goals | not applicable: the lane has no Liberty, no rebuilt view and no goal | |

Every one of the 23 locked rows was met at every corner that the lock asks for (doc/rows.md has each figure). The one item that failed was the pending list itself: `rx_lane:spec:flow_setup_slow` was still on signoff/pending, and signoff fails a pending row under which nothing fails. The row had been kept there until a whole run confirmed the controller's new slack at the slow corner (0.031 ns, doc/flow.md). It was removed from signoff/pending after this run. The release bars were not run again.

What stays on signoff/pending are two of the project's own checks, which signoff does not judge. Each has its best figure and at least three recorded attempts:

| Item | Best figure | Attempts |
|---|---|---|
| large_signal_ratio | 800/400 mVppd pulse ratio 1.80 to 1.97 against 2 within 5 % (characterisation, schematic) | four, in doc/failures/dfe_summer-large-signal-compression.md |
| err_check | err_errors 1 at ff_cold, 0 elsewhere (lane, schematic) | three, in doc/failures/lane-err-kickback-aperture.md |

Neither gates a locked row. The first is why the model is scaled to a fitted large-signal gain, and the second concerns slicer E's decisions within 10 to 12 mV of its threshold, not the data bits.
