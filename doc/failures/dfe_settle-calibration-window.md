# dfe_settle: calibration run too short for the third clock edge

With junction geometry on every device, dfe_settle stopped at ss_hot before printing a figure: "no slicer clock in the calibration run at code 18" (`scripts/run_deck.sh benches/blocks/dfe_settle.sp ss_hot`, 2026-12-21, schematic). tt still passed.

## Cause

The short calibration run of the first case measures the summer at three ck_i rising edges, the last after 560 ps, and it ended at 610 ps. Junction capacitance slowed clk_buf and its load, so at ss_hot the third edge crossed 50 % of vdd at 610.9 ps, just past the end of the run (at tt it came at 604.2 ps). The run had been cut with almost no room for a slower clock.

## Fix

The calibration run now ends at 690 ps. The input holds its level plus the 5 mV step until 702 ps, so nothing else in the case changes. The deck prints the time left after the third edge as `calibration_margin_ps`, the smaller of the two runs (codes 18 and 31). It still stops with an error when an edge is missing.

| Corner (`signoff sim signoff/rx_lane.toml dfe_settle --corner CORNER --at wire_scale=W`, 2026-12-21, schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| calibration_margin_ps, single wires | 85.8 | 79.1 | 81.4 | 90.0 |
| calibration_margin_ps, doubled wires | 84.0 | 76.3 | 78.8 | 88.8 |

The settling figures are in doc/dfe_settle.md.
