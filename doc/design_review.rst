Design review
=============

The plan was reviewed before design work by reviewers who read only the requirements and the plan. They worked concrete cases through it by reading and calculation, with no simulation, and reported the faults below, each with its failing case. The plan was fixed as stated and no requirement was eased. A second reading of the plan added the cases S1 to S4. The first transistor lane was then read with its runs (L1 to L9), and the plan for training and corners once more (P1 to P5). The signed-off lane was read once more with its runs (V1 to V11), and the lane with junction capacitance after that (W5 is listed here so far). The status column says what covers each case today: a test or run that exists and passes, one that runs and is still missed, or a part that is not built yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - R1
     - high
     - ±400 mV at the pads reaches CML pairs whose linear range at 0.665 V is about ±0.2 V (±30 mV for a pair at one eighth of the tail), so the CTLE limits and the eye shrinks against the linear model.
     - A −8 dB capacitive divider in ctle_input (built as −9.2 dB), unit pairs in the summer so that each conducting pair keeps its current density, and a model built from large-signal responses.
     - The lane bench prints ``pair_peak_mv``, the largest differential input of any CML pair (covered). Characterisation prints the 800/400 mVppd pulse ratio at three codes: 1.80 to 1.97, outside the 5 % band at most corners, because the DFE summer's main pair compresses. Four attempts on the summer either lost 17 to 29 % of the pulse peak or pushed its output common mode out of its band (open and out of reach within the summer, ``large_signal_ratio`` on signoff/pending, doc/failures/dfe_summer-large-signal-compression.md). The model's front end is scaled to the large-signal gain fitted to those pulses (fit within 0.4 % at tt).
   * - R2
     - high
     - With a shunt switch alone behind 1 pF coupling capacitors, 40 to 200 mV of live data stays at the CTLE input during calibration.
     - Series switches open on cal_en and a shunt shorts the CTLE side, for a leak under 1 mV.
     - ``benches/blocks/ctle_leak.sp`` drives PRBS7 at the pads with cal_en set and prints the leak at the CTLE input (covered, outside sign-off).
   * - R3
     - high
     - A transmitter that starts on a data level charges the coupling capacitors in the operating point, and the baseline does not recover within a run.
     - Both transmitters hold zero differential through the operating point and the first 8 UI.
     - The lane bench does so and prints ``ctle_in_mean_mv``, the midpoint of the CTLE input's mean on sent ones and on sent zeros over one PRBS7 period from the first compared bit. With the coupling bias at 800 kΩ it reads 0.52 to 0.64 mV over the four corners and both wire loads (covered, schematic, release run of 2026-12-20) against the review's under 1 mV. The case of 230 to 360 mV is gone. The 200 kΩ bias of the first lane left 1.66 to 2.08 mV of wander on the running disparity of PRBS7 from rest (doc/failures/ctle_input-baseline-wander.md).
   * - R4
     - medium
     - 170 UI runs cannot give 127 compared bits after channel flight and deserialiser latency.
     - Runs of 224 UI.
     - Row prbs_bits at every corner (covered).
   * - R5
     - medium
     - Trims found at the reset code go stale when the scan moves the mix code, and a live tap during calibration makes the I and Q slicers latch each other.
     - Calibration forces tap and margin to zero, freezes LMS, and runs again at the chosen code.
     - logic_bench case ``offset_follows_mix``: the residuals after the whole sequence are within one trim LSB (covered, passes).
   * - R6
     - medium
     - The scan picks codes of 4 to 6 dB boost, so a boost figure taken at the scan's code reads about 4 dB against the 8 dB row.
     - Boost is the largest over the 32 codes; the signal budget is set at the scan's likely code.
     - The sign-off bench ctle_ac (``benches/blocks/ctle_ac.sp``) holds the largest boost over the 32 codes to the row and prints the boost of each code: 17.30 to 18.35 dB, with 3.9 to 5.1 dB at the codes that the scan picks (covered, release run of 2026-12-20).
   * - R7
     - medium
     - The margin scan stops a step only on a miss or a missing sample, so a stuck or badly offset slicer runs it past the DAC's end.
     - End codes, a 4096-word limit for each code, no scan after cal_fail, scan_fail when every code is invalid.
     - logic_bench cases ``slicer_e_stuck`` and ``slicer_i_stuck``: the scan ends, and with slicer I stuck every code is invalid and scan_fail keeps the reset codes (covered, passes). A stuck slicer E still gives a margin that looks valid; the scan ends but raises no flag, as the rule says.
   * - R8
     - medium
     - The PRBS7 recurrence sees no error on an all-zero stream.
     - A run of seven or more zeros counts as an error (narrowed by S4).
     - logic_bench cases ``prbs7_zeros`` and ``prbs7_ones``: errors and no lock (covered, passes).
   * - R9
     - medium
     - The calibration's time-out can never fire, and the final code of the search is never measured.
     - A seventh count at the final code, and repeated counts bounded by the time-out.
     - logic_bench cases ``calibration_saturation`` and ``calibration_timeout`` (covered, pass). The time-out case needs a null that moves by 10 mV every 8 words: Gaussian noise alone, up to 60 mV rms, never made the counts disagree long enough.
   * - R10
     - medium
     - A two's-complement trim has its major carry at −1 to 0, where most offsets land.
     - Sign-and-magnitude trim, tap and margin codes, with the trim DAC's devices in the mismatch loop.
     - The codes are sign and magnitude in the transistor DACs and the lane bench (``tests/test_lane_bench.py``). Bench slicer_mc draws ``delvtrand`` on every device of sa_slicer and slicer_trim over 40 seeds and trims by offset_cal's own search: 4.2 to 5.4 mV left after trim at the four corners against 10 mV (covered, release run of 2026-12-20).
   * - R11
     - medium
     - Codes that change while the slicers run pass through far codes and give false misses.
     - Sign and magnitude, and slicer E samples of the word after a change are ignored.
     - logic_bench case ``glitch_after_margin_change``: the picked code and its margin are the same as without the glitches (covered, passes).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - S1
     - high
     - An aggressor whose edges line up with the victim's puts its far-end crosstalk, which follows the aggressor's derivative, on the victim's edges and not at the sampling instant.
     - The model sweeps the aggressor's skew over one UI in 16 steps and takes the narrowest eye; the lane runs the aggressor at that skew.
     - Benches model and lane at every corner (covered).
   * - S2
     - medium
     - "Boost over DC" is undefined for an AC-coupled CTLE: the gain at 1 MHz is already attenuated by the coupling corner, so a flat CTLE could report its coupling loss as boost.
     - The DC gain is the gain at 100 MHz, far above the coupling corner and below the lowest pole.
     - Bench ctle_ac (``benches/blocks/ctle_ac.sp``) and characterisation take the DC gain at 100 MHz (covered).
   * - S3
     - medium
     - The DFE loop's 40 ps slicer delay was budgeted without an input level. A StrongARM resolving 10 mV after a large opposite bit is slower than one driven with 100 mV.
     - The slicer's clock-to-output and dfe_settle are both taken at 10 mV differential after a large opposite bit, for both decision polarities.
     - Bench dfe_settle decides on 10 mV after about 150 mV of the opposite sign, both polarities, I to Q and Q to I, with the slicers clocked through clk_buf: the clock to SR output is 18.5 ps at ff_cold to 30.7 ps at ss_hot, and the loop settles in 22.0 to 33.8 ps against 80 ps (covered, release run of 2026-12-20).
   * - S4
     - medium
     - A correct PRBS7 contains a run of seven ones once a period, so a checker that flags any run of seven equal bits loses lock on a clean stream.
     - Only a run of seven or more zeros is an error; stuck ones already fail the recurrence.
     - ``tests/test_prbs.py`` shows the run of seven ones and the longest run of six zeros, and logic_bench's case ``prbs7_clean`` locks with no error over 16 periods (covered, passes).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - L1
     - high
     - The lane's DC operating point at ss_cold solved on one machine and not on another, so the CI run ended SIGNOFF FAIL there.
     - No operating point at the corner: the transient starts from the same deck solved at 35 °C, with the slow bias nodes from bias_gen solved alone at the corner. Every node is held at that value while ngspice solves only the devices' internal nodes (doc/failures/lane-ss-cold-operating-point.md, doc/failures/ctle_input-cm-error-junctions.md).
     - Bench lane at every corner and both wire loads (covered: the release run of 2026-12-20 started every corner and ss_hot and ss_cold with doubled wires with no operating point at the corner, and so does the CI run).
   * - L2
     - medium-high
     - The slicer clocks rose in 26.0 ps (tt) and 35.1 ps (ss_hot) at their real load, against a slicer characterised with 10.8 ps edges.
     - Four-stage slicer clock chains of 2, 5, 10 and 22 fins (doc/failures/clk_buf-slow-slicer-edges.md).
     - ``benches/blocks/clk_buf.sp`` with the dfe level as load: 12.3 ps at ss_hot, 12.5 ps with doubled wires. The lane prints ``ck_rise_ps`` (9.0 ps at tt, 12.3 ps at ss_hot, 12.6 ps at ss_hot with doubled wires, release run of 2026-12-20). Bench dfe_settle clocks the slicers through clk_buf and drives the taps from their SR latches (covered, 22.0 to 33.8 ps at the four corners and 23.3 to 36.7 ps with doubled wires, release run of 2026-12-20).
   * - L3
     - medium
     - The eye height is read at the clock's 50 % crossing, where the StrongARM's kickback starts.
     - Faster clock edges (L2), and the lane also prints the worst opening from the crossing to 10 ps after it.
     - Bench lane prints ``eye_height_aperture_mv`` (covered: the opening over 10 ps is 122.8 mV at ss_hot against 148.5 mV at the crossing, release run of 2026-12-20).
   * - L4
     - low-medium
     - The CTLE's boost comes only from cutting its DC gain, so the codes the scan picks carry little boost.
     - Print the gain at 6.25 GHz and the DC gain beside each boost figure; raise the high-pass path's gain.
     - Each high-pass unit of ctle_summer now carries 1.5 times a buffer unit's current, so the gain at 6.25 GHz rises with mix (doc/failures/ctle_summer-boost-from-dc-cut.md). Bench ctle_ac prints the DC gain, the gain at 6.25 GHz and the boost at every code, and the lane and model benches print the boost at the scan's code (``scan_boost_db``). The datasheet gives both (covered).
   * - L5
     - medium
     - The summer's settling figure was the first crossing of 90 %, counted from the feedback edge.
     - dfe_settle counts from the deciding slicer's clock crossing to the last entry into ±10 % of the tap step.
     - Bench dfe_settle (``benches/blocks/dfe_settle_measure.sp``, tests in ``tests/test_dfe_settle.py``) takes the last entry into ±10 % before the other slicer samples (covered).
   * - L6
     - medium
     - Slicer E, its register and margin_dac were never judged.
     - The lane compares err[7:0] with the decisions expected at slicer E's threshold, measured at its trained trim and margin codes, over samples at least 10 mV from it.
     - Bench lane prints ``err_errors`` and the samples compared: 2 to 22 above the threshold and 44 to 65 below (release run of 2026-12-20). Bench margin_dac holds the margin DAC's range and steps at every code. The release run of 2026-12-20 counted 1 miss at ff_cold, on a sample that the slicers' kickback pulls across slicer E's threshold within the aperture, and three attempts against the kickback did not clear the 10 mV guard at every corner (doc/failures/lane-err-kickback-aperture.md). The CI run of d6a4d78 on 2026-12-21 counted 0 at every corner and both wire loads, with 20 to 37 samples compared above the threshold, so ``err_check`` is off signoff/pending. The kickback itself is unchanged.
   * - L7
     - medium
     - At ss_hot with doubled wires 37 of 160 bits were wrong in the word, because ld_i rose only about 55 ps before the loading edge.
     - ld_i launched on dck_ib a whole cycle before its loading edge, ld_q retimed on dck_i (doc/failures/lane-ss-hot-wire2x-word-errors.md).
     - ``benches/blocks/deser_word.py``: 0 errors in 264 bits and at least 123.6 ps of load setup and 13.9 ps of hold at every corner and both wire loads, with junction geometry and clk_div8's resized decode and load flops (schematic, 2026-12-21, doc/failures/deser-wire2x-junctions.md). Bench lane with doubled wires at ss_hot and ss_cold (0 errors in 160 bits at both, eye height 135.2 and 208.0 mV, CI run of 32ff5f4 on 2026-12-21).
   * - L8
     - medium
     - Figures that no run reproduced, or named the wrong command; unmeasured rows missing from pending; signoff's verdict judged by a grep.
     - Every figure names its command and run; pending lists the unmeasured stretch rows and the wire study; ``make test`` passes signoff's own exit status through ``pipefail``.
     - Read at this landing (README.md, doc/datasheet.md, signoff/pending, Makefile).
   * - L9
     - low
     - No tests for the channel's failure paths, its SPICE form's crosstalk and delay, the lane deck's polarities and supply signs, or slicer_threshold.py.
     - Known-answer and garbled-input tests for each.
     - ``tests/test_channel_failures.py``, ``tests/test_channel_spice.py`` (delay and crosstalk without peak alignment), ``tests/test_lane_deck.py``, ``tests/test_slicer_threshold.py`` (covered, pass).

Review of the plan for training and corners
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - P1
     - high
     - From zero, the AC-coupled CTLE input on its 41 ns bias corner would sit 0.2 to 0.3 V low through the whole run.
     - The CTLE input and the decoupled references start at their corner values (L1).
     - Bench lane prints ``ctle_in_cm_error_mv`` at the first compared bit (−4.9 to −7.0 mV at every corner and wire load, release run of 2026-12-20).
   * - P2
     - medium-high
     - The model's eye centre is in summer-output time, while the bench sets the phase of ckp.
     - Characterisation measures the clock path's delay at its real load; the model is read at the transistor lane's own clock crossings after aligning the waveforms.
     - Bench lane prints ``clock_delay_ps``, ``alignment_ps`` and ``model_error_pct`` (alignment 0.02 to 0.26 ps, model error 4.2 to 14.3 %, release run of 2026-12-20).
   * - P3
     - medium
     - The CPU budget did not close.
     - A 2 ps step where a recorded make target shows it against 1 ps; the 32 codes by ``.ac``; characterisation and training within 300 CPU s a corner.
     - ``make lane-step`` (doc/lane_step.md, 2 ps shown at ss_hot and ss_cold at both wire loads, not at tt and ff_cold, which keep 1 ps). In the release run of 2026-12-20 characterisation took 112 to 140 CPU s a corner and training 32 to 40 s.
   * - P4
     - medium
     - Comparing err[7:0] at the adapted margin, where half the samples lie, cannot pass reliably.
     - Only samples at least 10 mV from slicer E's threshold are compared, and the bench prints how many in each polarity.
     - Bench lane (L6).
   * - P5
     - low-medium
     - A checker that counts any run of seven equal bits drops lock on clean PRBS7.
     - Only seven or more zeros count (S4).
     - logic_bench case ``prbs7_clean`` (covered, passes).

Review of the signed-off lane
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - V1
     - high
     - No device carried junction geometry, so junction capacitance was zero everywhere. With it the slicer's clock to SR output at ss_hot went from 30.7 to 45.2 ps against its 40 ps budget, dfe_settle's calibration run stopped before the third clock edge, and the lane's CTLE input started 13 to 15 mV off its common mode.
     - Every nmos_lvt and pmos_lvt carries asej, adej, psej and pdej as functions of nfin, written once in the device symbols from the kit's fin pitch (27 nm) and gate pitch (54 nm, 34 nm of source and drain between gates). The SR latch is driven from both StrongARM outputs at once (doc/failures/sa_slicer-sr-latch-junctions.md), dfe_settle's calibration run ends at 690 ps (doc/failures/dfe_settle-calibration-window.md), the lane lets ngspice solve the devices' internal nodes from its initial conditions (doc/failures/ctle_input-cm-error-junctions.md), and clk_div8's decode and load flops are sized for their half-cycle paths (doc/failures/deser-wire2x-junctions.md).
     - ``tests/test_netlist_check.py`` fails any device of a built leaf without nonzero junction areas. Every row at every corner is from runs with junction geometry: the CI run of 32ff5f4 on 2026-12-21 (doc/rows.md) met every locked row outside the timing-margin scan, and every row of the project's own, at every corner with them. Bench dfe_settle prints the slicer's clock to SR output (``tcq_ps``) and the calibration run's margin after its third clock edge (``calibration_margin_ps``), and the lane prints ``ctle_in_cm_error_mv`` (covered, figures in doc/datasheet.md).
   * - V2
     - medium-high
     - The adapted margin sat on the 7-bit DAC's end code 63 at tt and ss_cold, so the data level, the tap's gradient and the vertical margins were clipped there.
     - margin_dac is 8-bit sign and magnitude (±127 codes), and so are rx_ctrl's margin register, the lane's pins m0 to m7 and the model (doc/margin_dac.md).
     - Bench margin_dac over all 255 codes; the lane prints ``code_margin`` and ``margin_headroom_pct``, held by the row ``margin_headroom`` (at least 15 %) of the project's configuration. The step rows are held by margin_dac as W5 below describes, and in the CI run of 32ff5f4 on 2026-12-21 the headroom row is met on the model's adapted codes (29.1 to 55.1 %). The DAC's range (134 to 187 mV on the smaller side over the corners) is still below 1.2 times the data level at tt, ss_cold and ff_cold, and the model takes the margin step fitted at 16 codes as constant while the DAC compresses, so the model's headroom overstates the transistors' (open, ``margin_range`` on signoff/pending with three attempts).
   * - V3
     - medium
     - The model took the DFE tap as constant over the UI, while the half-rate direct-feedback tap arrives 30 to 50 ps after the other slicer's clock.
     - Characterisation measures the tap's step in time from the deciding slicer's clock crossing, and pulse, stateye and bitsim use it (doc/model.md).
     - ``tests/test_model_stateye.py`` (a tap settling 30 ps after the previous bit's clock closes the early side by the expected amount; a constant tap gives the former eye). The model bench's ``eye_width_ui`` and the lane's ``model_error_pct`` come from the model with the tap in time. The tap settles 28 to 45 ps after the deciding clock crossing, before the early 1e-12 edge of the eye at every corner, so the eye width moved by under 0.01 UI (covered, doc/model.md).
   * - V4
     - medium
     - The CTLE boost row is met only by cutting DC gain, at a code the lane cannot use; the trained codes carry 3.3 to 4.6 dB.
     - Not fixed yet: the high-pass path needs real gain at 6.25 GHz with the output common mode inside its band at every code.
     - Open, for later work. ctle_ac and the lane print the boost, the DC gain and the 6.25 GHz gain at the trained code (``scan_boost_db``).
   * - V5
     - medium
     - A dead slicer E, or an eye closed at every code, ends training as a success.
     - margin_scan takes a code as valid only if margin 0 passes on both sides (upper edge at least +1, lower edge at most −1), so a stuck slicer E or an eye closed at every code ends in scan_fail (doc/failures/rx_ctrl-stuck-slicer-e-picks-a-code.md).
     - logic_bench case ``slicer_e_stuck`` asserts scan_fail and the reset codes; the unit test that asserted success is inverted (``test_stuck_error_slicer_fails_scan``), with a stuck-at-0 case beside it (covered, doc/controller.md). The lane and model benches' cal_fail and scan_fail are rows of the project's own, at most 0 at every corner (lane_cal_fail, lane_scan_fail, model_cal_fail, model_scan_fail, met with 0 in the CI run of 7140e06), so a training that ends in failure also fails sign-off instead of running on the codes the controller holds.
   * - V6
     - medium
     - A calibration time-out strands the other slicers' trims in mid-search.
     - offset_cal steps each slicer's search on its own counts, and on cal_fail every trim that did not finish returns to 0 (doc/failures/rx_ctrl-calibration-stranded-trims.md).
     - logic_bench case ``calibration_timeout`` puts slicer I's null at +16 LSB with chatter and checks the three trims, the tap and the margin after cal_fail; ``test_chattering_slicer_strands_no_other_trim`` fails on the former RTL (covered, doc/controller.md).
   * - V7
     - medium
     - The reset test cannot see a flop without reset whose unknown value an ``if`` absorbs.
     - ``make rtl`` fails on any flop without an asynchronous reset, checked on the netlist after proc and after synthesis by ``benches/logic/reset_check.py`` (doc/failures/rx_ctrl-flop-without-reset-unseen.md). logic_reset adds one run through a whole training.
     - ``tests/test_reset_check.py`` applies the planted ``tests/faults/reset_removed.patch`` to a copy and shows ``make rtl`` failing on ``scan.trained``, and checks small modules with and without resets (covered).
   * - V8
     - medium
     - The flow bench never reads back the clock period or the Liberty files of each corner, and the layout fault only changes a constant that the bench echoes.
     - logic_flow reads the clock period back from the flow's final SDC (``period_ns``) and names the Liberty files that each corner read, and counts slew, capacitance, fanout and antenna violations and the final DRC report's route markers. fault_layout removes the empty ``ADDER_MAP_FILE`` assignment of flow/config.mk, so synthesis maps the adders onto ripple chains of the kit's adder cells, and setup fails at the slow corner (doc/failures/flow-layout-fault-cost.md). The bench runs the flow to the floorplan first and stops there when setup already fails with ideal clocks and no wires, so the fault needs only the stages it breaks (doc/flow.md). The detailed router held to its first iteration, the fault before it, left 749 route violations in CI but ran the flow up to the router (doc/failures/flow-layout-fault.md).
     - Row ``flow_period`` of the project's configuration holds period_ns at 1.28 ns (met, 1.2800, CI run of 76a0689 on 2026-12-22); fault_layout fails ``flow_setup_slow`` with a value (−0.3535 ns at the slow corner after the floorplan, 31 CPU s of flow in the same CI run). ``tests/test_logic_flow.py`` covers the parsers. The fanout and antenna counts are against no limit, because neither the Liberty nor the SDC sets a max fanout and the tech LEF has no antenna rules (printed, no row).
   * - V9
     - medium
     - Honesty slips in files, reasons and pending rows, and the controller's bench runs on synthetic parameters.
     - No file says "by hand" any more. Every cell reason names the row that holds the figure it cites and says which figures are only printed, and three printed lane figures became rows of the project's own (``err_check``, ``slicer_clock_rise``, ``ctle_input_cm``). The large-signal ratio's pending reason gives attempt 4a as measured (3 % of the peak lost, ratio 1.815 at ff_cold, tap range ±89.9 mV) and says that its runner and stand-in netlists stayed under build/ and are lost; margin_range's attempts are named by the commits of the leaf that each one was. A missing ``e_threshold_mv`` fails the lane's measurement. The datasheet gives the trained taps (13 to 18) beside dfe_settle's code 18 and marks no limit "(plan)". logic_bench runs on a parameter set characterised at tt (``tests/cases/params_tt.json``, ``make params-tt``).
     - ``tests/test_measure.py`` (a description without ``e_threshold_mv`` fails), ``tests/test_params_file.py`` (the committed set is a characterisation at tt and the bench uses it). The rest was read at this landing. The large-signal attempts' netlists cannot be committed, because they were not kept (open, stated in signoff/pending).
   * - V10
     - low-medium
     - The 2 ps step of the ss corners was shown before the last circuit changes; CI took 41.5 minutes against its 30-minute aim; characterisation lives in model/ and imports benches/.
     - The step is shown again after every change to the lane's circuits. Characterisation is ``benches/characterise.py`` and model/ holds only the equations; the lane, slicer_mc and margin_dac read their corner inputs through one reader (``benches/corner_inputs.py``).
     - ``make -j6 lane-step`` of 2026-12-21 showed 3 ps against 1 ps on the 208 UI lane at tt, ss_hot, ss_cold and both doubled-wire cases (1.21 to 2.08 mV, no bit different). ff_cold moved by 4.2 mV at 3 ps, so it keeps the 2 ps that ``make -j2 lane-step`` showed earlier that day at 0.78 mV. The transmitters and clocks are B sources without breakpoints at every case but tt, shown against the PWL sources and against 1 ps where the step comparison allows it, which now also compares err bits outside the guard band (doc/lane_step.md). ``tests/test_layout.py`` fails on any import of benches/ under model/, and ``tests/test_corner_inputs.py`` covers the reader (covered). The CI run of 76a0689 on 2026-12-22 took 1247 s (20.8 minutes) of wall time on eight cores and 5391 CPU s for the whole of ``.ci/run``, which prints its own CPU time, against the 30-minute aim and the plan's budget of 10,000 CPU s, which the review of the lane with junction capacitance asked for as W7, and the same checks restricted to two cores (``taskset -c 0,1``, clean clone of 235d581) took 44.6 minutes and 5278 CPU s (covered; each bench's CPU is in doc/datasheet.md, CI time). Besides the B sources, training hands the controller batches of words worked out ahead (doc/controller.md), the flow runs on one thread with one free site beside each cell in detailed placement (doc/flow.md), the layout fault stops after the floorplan (V8), and dfe_settle, slicer_mc and characterisation take the same figures in fewer time points (doc/dfe_settle.md, doc/slicer_mc.md, doc/model.md). The spec check now ends with logic_flow (413 to 991 s), and the faults took 226 s.
   * - V11
     - low
     - No document said what the model's eye height is.
     - The datasheet and doc/model.md say it: the full height at 1e-12 on each rail with no one-half weighting, read at the centre of the jittered eye, negative when the eye is closed.
     - Read at this landing (doc/datasheet.md, doc/model.md).

Review of the lane with junction capacitance
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - W5
     - medium
     - Step error at ss_hot passed inside the bench's scatter, and slicer E latched at the top codes.
     - 10-fin degeneration (doc/failures/margin_dac-ss-hot-latched-top-codes.md).
     - margin_dac bisects the top codes again on the I summer at ss_hot, twice each (covered).
