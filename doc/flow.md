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

`flow/run.sh [FOLDER]` takes the work folder relative to the project root and empties it first. It uses NUM_CORES from the environment, at most 3, sets TMPDIR to /tmp (Yosys's abc hangs on a long one) and points HOME into the work folder. It writes nothing into `$FLOW_HOME`.

The bench prints one `name = number` line for each figure and exits 1, with the reason, when the flow fails or a report is missing or can't be read. `--reuse` reads the reports of a finished run without starting the flow.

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

## Results

Run: `signoff sim signoff/rx_lane.toml logic_flow` on 2026-12-21, with the 8-bit margin code (the figures are the flow's own reports, asap7 NLDM Liberty, routed layout with OpenRCX parasitics, 3 cores). The run of 2026-12-20 with the 7-bit margin code gave the same setup slack at both corners, 0.022 ns of hold slack at the slow corner, 4035 cells and 364 flops.

| Figure | Value | Row |
|---|---|---|
| setup slack, slow (SS, 0.63 V, 100 °C) | 0.032 ns | ≥ 0 |
| hold slack, slow | 0.029 ns | ≥ 0 |
| setup slack, fast (FF, 0.77 V, 25 °C) | 0.281 ns | ≥ 0 |
| hold slack, fast | 0.018 ns | ≥ 0 |
| violations after detailed routing | 0 | 0 |
| derate applied | 5 % | ≥ 5 % |
| core area | 972 µm² | |
| cell area | 476 µm² | |
| cells (without fill) | 4048 | |
| flops | 369 | |
| wall time | 608 s | |

The wall time is that of the bench from start to finish, of which the detailed router took 350 s.

The run before, with data and err used in the cycle they arrive, missed setup at the slow corner by 0.584 ns on 173 endpoints. doc/failures/rx_ctrl-slow-corner-setup.md has the cause, the fix and the slack of each path before and after, listed with OpenSTA on the run's 6_final.odb, 6_final.spef and 6_final.sdc at the slow Liberty (build/runs/rtl_timing-sta/paths.tcl, in a session of our own outside the bench).

## Open: thin setup margin at the slow corner

Setup at the slow corner closes with 32 ps. The worst path is reg_addr to reg_rdata, with the 30 % budgets on both sides of the bus. Next come the paths from the override register through the code multiplexers and the 38-bit comparison of the codes with the previous word's (the guard word) into the counters of margin_scan (46 ps) and into offset_cal (54 ps), from OpenSTA's `report_checks -format end` on the 2026-12-21 run's 6_final.odb, 6_final.spef and 6_final.sdc at the slow Liberty, in a session of our own outside the bench. In the run of 2026-12-20 they had 33 and 41 ps. A change to that logic, or another flow seed, can push them below zero. The read path then needs registered read data, which the cocotb harness does not expect yet, and the guard comparison needs a register, for example by registering the lane codes and flagging a change a word ahead, at the cost of one more word in every loop.

## Known warnings

The fast SIMPLE Liberty carries an extra non-unate arc on the XOR, XNOR and half-adder cells that the slow one lacks. OpenSTA prints STA-1111 for each such arc and leaves it out at the fast corner. The positive- and negative-unate arcs of those cells are in both libraries.
