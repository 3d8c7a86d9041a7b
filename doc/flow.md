# Controller layout flow

The controller rx_ctrl (rtl/) is taken to a routed asap7 block by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, with no scripts of our own beyond one hook file. `flow/run.sh` calls the flow's Makefile with `flow/config.mk`, reads the RTL with Yosys's built-in `read_slang` (SYNTH_HDL_FRONTEND = slang), synthesises at the slow corner and times and repairs at the slow and fast corners together. The routed database and GDS land in `build/flow/results/asap7/rx_ctrl/base/` (6_final.odb, 6_final.gds). Under signoff, the bench puts the whole run in its own `$SIGNOFF_DIR/flow`. The bench runs the flow in two steps, to the floorplan and then on to the end, and stops after the first when setup already fails there (section Floorplan check).

![Routed controller](controller_layout.png)

The picture shows the routing layers M2 to M7 of the 6_final.gds that the bench logic_flow made at 2dd4690 (`signoff sim signoff/rx_lane.toml logic_flow --corner tt`, 2026-12-21), drawn with the platform's layer properties by benches/plot_layout.py (`python3 -m benches.plot_layout --gds build/signoff/rx_lane.sim.logic_flow/spec/logic_flow/tt/flow/results/asap7/rx_ctrl/base/6_final.gds --title "rx_ctrl on asap7, logic_flow bench at 2dd4690, 2026-12-21"`).

## Running it

| Command | What it does |
|---|---|
| `make flow` | `flow/run.sh build/flow`: the whole flow, from an empty folder |
| `make flow-bench` | `.venv/bin/python -m benches.logic_flow --work build/flow`: the flow again in its two steps, then the figures |
| `make layout-plot` | doc/controller_layout.png from the routed GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make flow-test` | the bench's parsers on trimmed reports in tests/cases/logic_flow/ |

`flow/run.sh [--continue] [FOLDER] [floorplan|finish]` takes the work folder relative to the project root and makes the ORFS target named (finish by default). It empties the folder first, unless `--continue` asks it to carry on from the floorplan already there. It runs the flow's tools with NUM_CORES threads when the caller sets it (any positive count, so a run alone on the machine can take more) and with 1 otherwise, because more threads buy wall time only (section CPU time). It sets TMPDIR to /tmp (Yosys's abc hangs on a long one) and points HOME into the work folder. It writes nothing into `$FLOW_HOME`.

The bench prints one `name = value` line for each figure and exits 1, with the reason, when the flow fails or a report is missing, can't be read or disagrees with its cross-check. `--reuse` reads the reports of a finished run without starting the flow.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNER | WC | synthesis and its ABC timing at the slow Liberty (the platform's default is the fast one) |
| CORNERS | slow fast | SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES), FAST_LIB_FILES = $(BC_NLDM_LIB_FILES), so every repair sees both |
| ADDER_MAP_FILE | empty | the platform's adder map gave ripple chains of full-adder cells (doc/failures/flow-ripple-adders.md) |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.60 | routes to zero violations in four iterations of the detailed router |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | pin access in both routing stages at a quarter of the CPU (section CPU time); global placement is not padded (doc/failures/flow-global-padding.md) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 15 ps, 10 ps | repair works on estimated parasitics, and the final timing is on extracted ones |
| TNS_END_PERCENT, SKIP_LAST_GASP | 10, 1 | kept the run within the bench's 30 minutes while setup could not close |
| SKIP_CTS_REPAIR_TIMING | 1 | repair after the tree is done in POST_CTS_TCL instead |
| OR_SEED | 1 | the flow's only seed |

`flow/stage_hooks.tcl` serves three hooks. After the floorplan (POST_FLOORPLAN_TCL) it writes the worst setup and hold slack of each corner to `reports/.../2_corner_slack.rpt`. After the clock tree (POST_CTS_TCL) it sets `::clock_tree_built`, reads the SDC again so that the clock is propagated, repairs timing and legalises. ORFS has unset SDC_FILE by then, so the path comes in CONTROLLER_SDC. After the final report (POST_FINAL_REPORT_TCL) it writes the worst setup and hold slack of each corner to `reports/.../6_corner_slack.rpt`, the worst path of each path group at each corner to `6_corner_paths.rpt`, and the constraints as the timer holds them to `6_applied.sdc`. The flow's own 6_finish.rpt gives only the worst over both corners.

## Floorplan check

We don't place and route a netlist that fails setup before it has any wire or clock tree. After `flow/run.sh FOLDER floorplan` the bench reads 2_corner_slack.rpt, which holds the slack after the floorplan's own setup repair (sizing, swaps and buffer removal, with ideal clocks and no parasitics). When setup is at least 0 at both corners it calls `flow/run.sh --continue FOLDER finish` and reads the final reports as below. The clean controller passes with 73.856 ps at the slow corner and 304.914 ps at the fast one (`flow/run.sh build/runs/flowcpu/fp floorplan` at f782ecf, 2026-12-21), so the check costs the clean run nothing but a second call of make.

When setup fails at either corner, the bench prints setup_slack_slow_ns and setup_slack_fast_ns from that report, adds a `note:` that the flow stopped after the floorplan, and exits 0. The rows flow_setup_slow and flow_setup_fast then judge the floorplan's figures, and the other flow rows have no figure, so signoff counts them as not measured. Hold is left out of the check, because it is only repaired after the clock tree. A missing or unreadable 2_corner_slack.rpt fails the bench like any other report.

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
| setup_slack_slow_ns, setup_slack_fast_ns of a flow stopped after the floorplan | reports 2_corner_slack.rpt | |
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

Run: `signoff sim signoff/rx_lane.toml logic_flow --corner tt` at 2dd4690 on 2026-12-21, one thread. The figures are the flow's own reports at the asap7 NLDM Liberty, on the routed layout with OpenRCX parasitics. The same settings at 3 threads (`NUM_CORES=3 flow/run.sh` on a copy) gave every figure the same, and the detailed router left 703, 71, 36 and 0 violations after its four iterations in both runs.

| Figure | Value | Before the padding | Row |
|---|---|---|---|
| setup slack, slow (SS, 0.63 V, 100 °C) | 0.0345 ns | 0.0343 ns | flow_setup_slow, ≥ 0 |
| hold slack, slow | 0.0241 ns | 0.0359 ns | flow_hold_slow, ≥ 0 |
| setup slack, fast (FF, 0.77 V, 25 °C) | 0.2812 ns | 0.2811 ns | flow_setup_fast, ≥ 0 |
| hold slack, fast | 0.0187 ns | 0.0184 ns | flow_hold_fast, ≥ 0 |
| word_clk period in 6_final.sdc | 1.2800 ns | 1.2800 ns | flow_period, 1.2799 to 1.2801 ns |
| Liberty files, slow / fast | 5 / 5 (AO, INVBUF, OA, SEQ, SIMPLE, RVT, SS and FF) | 5 / 5 | |
| max slew / max capacitance / max fanout violations | 0 / 0 / 0 (no fanout limit) | 0 / 0 / 0 | |
| violations after detailed routing | 0 | 0 | flow_route, 0 |
| antenna violations, nets / pins | 0 / 0 (no antenna rules) | 0 / 0 | |
| derate applied | 5 % | 5 % | flow_derate, ≥ 5 % |
| core area | 967 µm² | 967 µm² | |
| cell area | 472 µm² | 473 µm² | |
| cells (without fill) | 4017 | 4021 | |
| flops | 372 | 372 | |
| routed wire | 10804 µm | 10596 µm | |
| setup slack after the floorplan, slow / fast | 73.9 / 304.9 ps | the same | (floorplan check) |

The column before the padding is the same bench at 43f39e7 with 3 threads and at f782ecf with one, which agreed in every figure. The padding costs 2.0 % of wire and 11.8 ps of hold slack at the slow corner, which stays above the 15 ps that the repair aims for. The wire length is the detailed router's `Total wire length` in logs 5_2_route.log.

The run before, with data and err used in the cycle they arrive, missed setup at the slow corner by 0.584 ns on 173 endpoints. doc/failures/rx_ctrl-slow-corner-setup.md has the cause, the fix and the slack of each path before and after, listed with OpenSTA on the run's 6_final.odb, 6_final.spef and 6_final.sdc at the slow Liberty (build/runs/rtl_timing-sta/paths.tcl, in a session of our own outside the bench).

## CPU time

The detailed router takes three quarters of the flow's CPU, and its routing iterations cost the same on one thread as on three. Each stage's CPU and wall time below come from the `Elapsed time ... CPU time` line that ORFS writes at the end of every log in `logs/asap7/rx_ctrl/base/`. All three runs are `signoff sim signoff/rx_lane.toml logic_flow --corner tt` on 2026-12-21, one after the other on the shared machine (load average about 8 on 8 cores), so a few seconds either way are noise.

| Stage | 3 threads (43f39e7), CPU / wall s | 1 thread (f782ecf), CPU / wall s | 1 thread, padded (2dd4690), CPU / wall s |
|---|---|---|---|
| synthesis (1_1 to 1_synth) | 18 / 18 | 14 / 16 | 13 / 13 |
| floorplan (2_1 to 2_4) | 20 / 21 | 18 / 18 | 18 / 18 |
| placement (3_1 to 3_5) | 66 / 54 | 36 / 36 | 38 / 38 |
| clock tree and its repair hook (4_1) | 20 / 18 | 14 / 14 | 16 / 16 |
| global routing and its repair (5_1) | 76 / 59 | 63 / 63 | 29 / 29 |
| detailed routing (5_2) | 497 / 263 | 478 / 495 | 430 / 430 |
| fill cells, density fill (5_3, 6_1) | 9 / 9 | 9 / 11 | 9 / 9 |
| GDS merge and final report (6_1_merge, 6_report) | 18 / 17 | 18 / 24 | 17 / 17 |
| every stage | 723 / 459 | 651 / 677 | 570 / 570 |
| whole bench (`/usr/bin/time`, user + sys) | 746 / 486 | 671 / 705 | 591 / 590 |

The router's own count splits its CPU into pin access and four iterations: 53, 157, 168, 79 and 24 s at 3 threads, 46, 166, 155, 74 and 24 s on one thread, and 12, 157, 166, 65 and 18 s padded. Placement, the clock tree and global routing spend about 50 s more at 3 threads for the same result, so the flow runs on one thread unless NUM_CORES says otherwise. The bench's 30 minutes leave room for the longer wall time. Note that the CI run of 43f39e7, eight jobs at once, charged the bench about 1,100 CPU s at 3 threads.

The padding saves pin access in both routing stages. Global routing runs pin access before it routes (51 CPU s at 3 threads unpadded), and the detailed router runs it again on the netlist that the repair after global routing changed. We did not trace why the padded placement is so much quicker there.

The finish stage has little to give: IR drop, extraction, the final report and the GDS merge take 17 s together, and the hook's own reports are read by the rows.

## Layout fault

The fault fault_layout (tests/faults/fault_layout.patch) removes the empty `export ADDER_MAP_FILE =` from flow/config.mk with its comment, as a tidy-up that takes it for a leftover would. The asap7 platform's adder map then applies again, and synthesis maps the adders onto chains of the kit's full- and half-adder cells (73 FAx1 and 195 HAxp5, against none in the clean netlist). After the floorplan's own repair, setup slack at the slow corner is −353.455 ps (fast corner +311.805 ps), so the floorplan check stops the flow. On a copy of d647d90 with the patch applied (`patch -p1`, then `signoff sim signoff/rx_lane.toml logic_flow --corner tt`, 2026-12-21) the bench printed setup_slack_slow_ns = −0.3535 and flow_setup_slow missed by 0.3535 ns. The run took 37 s of wall time and 33.8 CPU s. flow_setup_fast was met (0.3118 ns), and the other flow rows were reported as not measured. The same check on a copy of ac7db79, with the padding, gave the same figures in 40 s and 41.3 CPU s.

The fault held the detailed router to its first iteration before (doc/failures/flow-layout-fault-cost.md). flow_route caught it, but the faulted copy ran the flow up to the router and cost most of a clean run under the faults check.

## Open: thin setup margin at the slow corner

Setup at the slow corner closes with 34 ps (section Results). The worst path is reg_addr to reg_rdata, with the 30 % budgets on both sides of the bus. Next come the paths from the override register through the code multiplexers and the 38-bit comparison of the codes with the previous word's (the guard word) into the counters of margin_scan (46 ps) and into offset_cal (54 ps), from OpenSTA's `report_checks -format end` on the 2026-12-21 run's 6_final.odb, 6_final.spef and 6_final.sdc at the slow Liberty, in a session of our own outside the bench. In the run of 2026-12-20 they had 33 and 41 ps. A change to that logic, or another flow seed, can push them below zero. The read path then needs registered read data, which the cocotb harness does not expect yet, and the guard comparison needs a register, for example by registering the lane codes and flagging a change a word ahead, at the cost of one more word in every loop.

## Known warnings

The fast SIMPLE Liberty carries an extra non-unate arc on the XOR, XNOR and half-adder cells that the slow one lacks. OpenSTA prints STA-1111 for each such arc and leaves it out at the fast corner. The positive- and negative-unate arcs of those cells are in both libraries.
