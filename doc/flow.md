# Controller layout flow

The controller rx_ctrl (rtl/) is taken to a routed asap7 block by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, with no scripts of our own beyond one hook file. `flow/run.sh` calls the flow's Makefile with `flow/config.mk`, reads the RTL with Yosys's built-in `read_slang` (SYNTH_HDL_FRONTEND = slang), synthesises at the slow corner and times and repairs at the slow and fast corners together. The routed database and GDS land in `build/flow/results/asap7/rx_ctrl/base/` (6_final.odb, 6_final.gds). Under signoff, the bench puts the whole run in its own `$SIGNOFF_DIR/flow`.

![Routed controller](controller_layout.png)

The picture shows the routing layers M2 to M7 of the 6_final.gds that the bench logic_flow made in the release run of 2026-12-20 (`signoff run signoff/rx_lane.toml --release`), drawn with the platform's layer properties by benches/plot_layout.py (`$PYTHON_EXE -m benches.plot_layout --gds build/signoff/rx_lane/spec/logic_flow/tt/flow/results/asap7/rx_ctrl/base/6_final.gds`).

## Running it

| Command | What it does |
|---|---|
| `make flow` | `flow/run.sh build/flow`: the whole flow, from an empty folder |
| `make flow-bench` | `.venv/bin/python -m benches.logic_flow --work build/flow`: the flow again, then the figures |
| `make layout-plot` | doc/controller_layout.png from the routed GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make flow-test` | the bench's parsers on trimmed reports in tests/cases/logic_flow/ |

`flow/run.sh [FOLDER]` takes the work folder relative to the project root and empties it first. It runs the flow's tools with NUM_CORES threads when the caller sets it (any positive count, so a run alone on the machine can take more) and with 3 otherwise. It sets TMPDIR to /tmp (Yosys's abc hangs on a long one) and points HOME into the work folder. It writes nothing into `$FLOW_HOME`.

The bench prints one `name = value` line for each figure and exits 1, with the reason, when the flow fails or a report is missing, can't be read or disagrees with its cross-check. `--reuse` reads the reports of a finished run without starting the flow.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNER | WC | synthesis and its ABC timing at the slow Liberty (the platform's default is the fast one) |
| CORNERS | slow fast | SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES), FAST_LIB_FILES = $(BC_NLDM_LIB_FILES), so every repair sees both |
| ADDER_MAP_FILE | empty | the platform's adder map gave ripple chains of full-adder cells (doc/failures/flow-ripple-adders.md) |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.60 | routes to zero violations in four iterations of the detailed router |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 15 ps, 10 ps | repair works on estimated parasitics, and the final timing is on extracted ones |
| TNS_END_PERCENT, SKIP_LAST_GASP | 10, 1 | kept the run within the bench's 30 minutes while setup could not close |
| SKIP_CTS_REPAIR_TIMING | 1 | repair after the tree is done in POST_CTS_TCL instead |
| OR_SEED | 1 | the flow's only seed |

`flow/stage_hooks.tcl` serves two hooks. After the clock tree (POST_CTS_TCL) it sets `::clock_tree_built`, reads the SDC again so that the clock is propagated, repairs timing and legalises. ORFS has unset SDC_FILE by then, so the path comes in CONTROLLER_SDC. After the final report (POST_FINAL_REPORT_TCL) it writes the worst setup and hold slack of each corner to `reports/.../6_corner_slack.rpt`, the worst path of each path group at each corner to `6_corner_paths.rpt`, and the constraints as the timer holds them to `6_applied.sdc`. The flow's own 6_finish.rpt gives only the worst over both corners.

## Constraints

flow/constraint.sdc is in ps and fF. word_clk is 781.25 MHz (1280 ps) with 20 ps of setup and 10 ps of hold uncertainty. A derate of 5 % applies early and late to every cell and net (`set_timing_derate -early 0.95 -late 1.05`). Once the tree is built the clock is propagated, and the port delays stay counted from the word_clk pin.

| Ports | Input delay max / min (ps) | Output delay max / min (ps) | Why |
|---|---|---|---|
| data[15:0], err[7:0] | 680 / 600 | | the deserialiser holds a word ±600 ps around the rising edge of word_clk (doc/interfaces.md) |
| reg_addr, reg_wdata, reg_write | 384 / 100 | | a host register block on word_clk drives the bus 30 % into the cycle, with 100 ps of its own clock-to-output early |
| rst_n | 0, no hold or removal check, at most 1280 ps | | asynchronous, released through the two-flop synchroniser |
| every output | | 384 / 0 | codes go to the lane's DAC and switch gates, status and read data to the host, 30 % of the cycle left for wire and the far side |

Inputs are driven by BUFx2_ASAP7_75t_R and every output carries 4 fF. reg_rdata follows reg_addr through logic only, and the host samples it 30 % before the next edge, so that path has 1280 − 384 − 384 = 512 ps. rx_ctrl registers data and err before any logic uses them, so their 680 ps only has to reach the input register.

## What the bench reads

Every figure comes from a file that the flow wrote into its work folder, and most are checked against a second one. Paths below are under `reports/`, `logs/` or `results/` followed by `asap7/rx_ctrl/base/`.

| Figures | Read from | Checked against |
|---|---|---|
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | reports 6_corner_slack.rpt | the worst path of each corner and side in 6_corner_paths.rpt, within 2 ps |
| period_ns | `create_clock -period` of word_clk in results 6_final.sdc | the same clock in reports 6_applied.sdc, the constraints as the final timing held them |
| liberty_slow, liberty_fast, liberty_slow_count, liberty_fast_count | the `read_liberty -corner` commands in logs 6_report.log | each corner reads at least one file, and no file is read at both |
| max_slew_violations, max_capacitance_violations, max_fanout_violations | the violation-count sections of reports 6_finish.rpt | |
| route_violations | the markers in reports 5_route_drc.rpt (an empty report holds none) | the router's last `Number of violations` in logs 5_2_route.log |
| antenna_violations, antenna_pin_violations | the last antenna check in logs 5_2_route.log, which follows detailed routing | reports drt_antennas.log is empty exactly when both are 0 |
| derate_percent | `set_timing_derate` in reports 6_applied.sdc | |
| core_area_um2, design_area_um2, std_cells, flops | logs 6_report.json | |

A section that is missing, appears twice where one is expected or holds something other than a number fails the bench. The tests in tests/test_logic_flow.py feed the parsers the excerpts in tests/cases/logic_flow/ with known answers, and with a section taken out or a number garbled.

The period is read back because the slack rows can't catch a wrong one. With `set period 12800` in flow/constraint.sdc the setup slack would grow by 11.5 ns and every slack row would still pass. write_sdc puts no `set_units` in the files it writes, so their times are in the timer's unit, which the hook writes as the first line of 6_corner_slack.rpt (1 ps with the asap7 Liberty). A `set_units -time` in the file would take precedence. Our own row flow_period in signoff/rx_lane.toml holds period_ns at 1.28 ns within 0.0001 ns, one step of the printed precision.

The Liberty lines name the files that the final report's session loaded for each corner, for example `liberty_slow = asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz ...` with five files of the SS set, and five of the FF set for the fast corner. signoff reads only numbers, so it lists these name lines as none, and no row judges them. The counts are numbers.

Two of the counts can't be anything but 0 on asap7 today, and the bench says so in a `note:` line after the figures. Neither the asap7 Liberty nor flow/constraint.sdc sets a max fanout, so 6_finish.rpt gives the fanout limit as 1e30. The technology LEF (asap7_tech_1x_201209.lef, named in logs 1_synth.log) holds no antenna rules, so the antenna check has nothing to measure against, and ORFS also finds no diode cell to repair with (GRT-0246). The slew and capacitance counts are real checks, against the Liberty's 320 ps and 23.04 fF.

## Results

Run: `NUM_CORES=2 signoff sim signoff/rx_lane.toml logic_flow` on 2026-12-21, RTL with the 8-bit margin code. The figures are the flow's own reports at the asap7 NLDM Liberty, on the routed layout with OpenRCX parasitics. The same flow through `NUM_CORES=2 flow/run.sh build/flow` earlier that day gave every figure the same. The run of 2026-12-20 with the 7-bit margin code gave the same setup slack at both corners, 0.022 ns of hold slack at the slow corner, 4035 cells and 364 flops.

| Figure | Value | Row |
|---|---|---|
| setup slack, slow (SS, 0.63 V, 100 °C) | 0.0318 ns | flow_setup_slow, ≥ 0 |
| hold slack, slow | 0.0285 ns | flow_hold_slow, ≥ 0 |
| setup slack, fast (FF, 0.77 V, 25 °C) | 0.2808 ns | flow_setup_fast, ≥ 0 |
| hold slack, fast | 0.0185 ns | flow_hold_fast, ≥ 0 |
| word_clk period in 6_final.sdc | 1.2800 ns | flow_period, 1.2799 to 1.2801 ns |
| Liberty files, slow / fast | 5 / 5 (AO, INVBUF, OA, SEQ, SIMPLE, RVT, SS and FF) | |
| max slew / max capacitance / max fanout violations | 0 / 0 / 0 (no fanout limit) | |
| violations after detailed routing | 0 | flow_route, 0 |
| antenna violations, nets / pins | 0 / 0 (no antenna rules) | |
| derate applied | 5 % | flow_derate, ≥ 5 % |
| core area | 972 µm² | |
| cell area | 476 µm² | |
| cells (without fill) | 4048 | |
| flops | 369 | |
| wall time at NUM_CORES=2 | 672 s | |

The wall time is that of `signoff sim` from start to finish, of which flow/run.sh took 670 s and the detailed router 407 s (956, 77, 48 and 0 violations after its four iterations). `flow/run.sh build/flow` alone took 642 s at NUM_CORES=2 on the same day. The same bench at 3 cores, earlier on 2026-12-21, took 608 s.

The run before, with data and err used in the cycle they arrive, missed setup at the slow corner by 0.584 ns on 173 endpoints. doc/failures/rx_ctrl-slow-corner-setup.md has the cause, the fix and the slack of each path before and after, listed with OpenSTA on the run's 6_final.odb, 6_final.spef and 6_final.sdc at the slow Liberty (build/runs/rtl_timing-sta/paths.tcl, in a session of our own outside the bench).

## Layout fault

The fault fault_layout (tests/faults/fault_layout.patch) is a slip in flow/config.mk that a long bench tempts one to make: `DETAILED_ROUTE_END_ITERATION = 0`, left in after a quick look at the routed timing. The router then stops after its first iteration. We ran it on a copy of the project (`NUM_CORES=2 flow/run.sh build/flow` with the patch applied, then `.venv/bin/python -m benches.logic_flow --reuse`, 2026-12-21, RTL). The DRC report held 956 markers (413 Recheck, 319 Lef58EolKeepOut, 91 Metal Spacing, 75 Short, 54 Lef58SpacingEndOfLine and 4 Lef58CutSpacingTable), the same as the router's own count, so route_violations = 956 fails flow_route (at most 0) by 956. Slack at both corners moved by 1.0 ps at most and every other row passed, so the route row alone catches it. The run took 465 s against 642 s for the clean flow, because the router's last three iterations are skipped.

Note that the router counts its iterations from 0. With `DETAILED_ROUTE_END_ITERATION = 1` it runs two, which left 77 violations (42 Lef58EolKeepOut, 19 Metal Spacing, 9 Lef58SpacingEndOfLine, 5 Short and 2 Lef58CutSpacingTable) and took 584 s in a run on the same day.

## Open: thin setup margin at the slow corner

Setup at the slow corner closes with 32 ps. The worst path is reg_addr to reg_rdata, with the 30 % budgets on both sides of the bus. Next come the paths from the override register through the code multiplexers and the 38-bit comparison of the codes with the previous word's (the guard word) into the counters of margin_scan (46 ps) and into offset_cal (54 ps), from OpenSTA's `report_checks -format end` on the 2026-12-21 run's 6_final.odb, 6_final.spef and 6_final.sdc at the slow Liberty, in a session of our own outside the bench. In the run of 2026-12-20 they had 33 and 41 ps. A change to that logic, or another flow seed, can push them below zero. The read path then needs registered read data, which the cocotb harness does not expect yet, and the guard comparison needs a register, for example by registering the lane codes and flagging a change a word ahead, at the cost of one more word in every loop.

## Known warnings

The fast SIMPLE Liberty carries an extra non-unate arc on the XOR, XNOR and half-adder cells that the slow one lacks. OpenSTA prints STA-1111 for each such arc and leaves it out at the fast corner. The positive- and negative-unate arcs of those cells are in both libraries.
