Design review
=============

The plan was reviewed before design work by reviewers who read only the requirements and the plan. They worked concrete cases through it by hand and reported the faults below, each with its failing case. The plan was fixed as stated and no requirement was eased. A second reading of the plan added the cases S1 to S4. The status column says what covers each case today: a test or run that exists and passes, one that runs and is still missed, or a part that is not built yet.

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
     - The lane bench prints ``pair_peak_mv``, the largest differential input of any CML pair (covered). The 800/400 mVppd pulse ratio of characterisation is not built yet, because the model is not.
   * - R2
     - high
     - With a shunt switch alone behind 1 pF coupling capacitors, 40 to 200 mV of live data stays at the CTLE input during calibration.
     - Series switches open on cal_en and a shunt shorts the CTLE side, for a leak under 1 mV.
     - ``benches/blocks/ctle_leak.sp`` drives PRBS7 at the pads with cal_en set and prints the leak at the CTLE input (covered, outside sign-off).
   * - R3
     - high
     - A transmitter that starts on a data level charges the coupling capacitors in the operating point, and the baseline does not recover within a run.
     - Both transmitters hold zero differential through the operating point and the first 8 UI.
     - The lane bench does so and prints ``ctle_in_mean_mv``, the midpoint of the CTLE input's mean on sent ones and on sent zeros over one PRBS7 period from the first compared bit. It reads 1.4 to 1.9 mV over the four corners (schematic, signoff run of 2026-12-20) against the review's under 1 mV (open, on signoff/pending as ``ctle_in_baseline``); the case of 230 to 360 mV is gone.
   * - R4
     - medium
     - 170 UI runs cannot give 127 compared bits after channel flight and deserialiser latency.
     - Runs of 224 UI.
     - Row prbs_bits at every corner (covered).
   * - R5
     - medium
     - Trims found at the reset code go stale when the scan moves the mix code, and a live tap during calibration makes the I and Q slicers latch each other.
     - Calibration forces tap and margin to zero, freezes LMS, and runs again at the chosen code.
     - Controller bench case, not built yet (the controller is not built).
   * - R6
     - medium
     - The scan picks codes of 4 to 6 dB boost, so a boost figure taken at the scan's code reads about 4 dB against the 8 dB row.
     - Boost is the largest over the 32 codes; the signal budget is set at the scan's likely code.
     - ``benches/blocks/ctle_ac.sp`` prints the largest boost and its code and the boost of each code (covered outside sign-off); the sign-off bench ctle_ac is not built yet.
   * - R7
     - medium
     - The margin scan stops a step only on a miss or a missing sample, so a stuck or badly offset slicer runs it past the DAC's end.
     - End codes, a 4096-word limit for each code, no scan after cal_fail, scan_fail when every code is invalid.
     - Controller bench cases, not built yet.
   * - R8
     - medium
     - The PRBS7 recurrence sees no error on an all-zero stream.
     - A run of seven or more zeros counts as an error (narrowed by S4).
     - Controller bench case, not built yet.
   * - R9
     - medium
     - The calibration's time-out can never fire, and the final code of the search is never measured.
     - A seventh count at the final code, and repeated counts bounded by the time-out.
     - Controller bench cases, not built yet.
   * - R10
     - medium
     - A two's-complement trim has its major carry at −1 to 0, where most offsets land.
     - Sign-and-magnitude trim, tap and margin codes, with the trim DAC's devices in the mismatch loop.
     - The codes are sign and magnitude in the transistor DACs and the lane bench (``tests/test_lane_bench.py``). slicer_mc is not built yet.
   * - R11
     - medium
     - Codes that change while the slicers run pass through far codes and give false misses.
     - Sign and magnitude, and slicer E samples of the word after a change are ignored.
     - Controller bench case, not built yet.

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
     - The lane bench runs the aggressor half a UI from the victim, where its edges fall at the eye centre. The model's sweep of skew over one UI is still to come.
     - Lane bench at every corner (covered at half a UI). The skew sweep is on the pending list until the model is built.
   * - S2
     - medium
     - "Boost over DC" is undefined for an AC-coupled CTLE: the gain at 1 MHz is already attenuated by the coupling corner, so a flat CTLE could report its coupling loss as boost.
     - The DC gain is the gain at 100 MHz, far above the coupling corner and below the lowest pole.
     - ``benches/blocks/ctle_ac.sp`` takes its DC gain at 100 MHz (covered outside sign-off). The sign-off bench ctle_ac and the model will use the same definition.
   * - S3
     - medium
     - The DFE loop's 40 ps slicer delay was budgeted without an input level. A StrongARM resolving 10 mV after a large opposite bit is slower than one driven with 100 mV.
     - The slicer's clock-to-output and dfe_settle are both taken at 10 mV differential after a large opposite bit, for both decision polarities.
     - ``benches/blocks/sa_slicer_tcq.sp`` and ``benches/blocks/dfe_summer_settle.sp`` use that input (covered at block level): the slicer's worst clock to output over both polarities is 28.7 ps at tt and 38.6 ps at ss_hot, inside the 40 ps budget (schematic, 2026-12-20). The sign-off bench dfe_settle is not built yet and is on the pending list.
   * - S4
     - medium
     - A correct PRBS7 contains a run of seven ones once a period, so a checker that flags any run of seven equal bits loses lock on a clean stream.
     - Only a run of seven or more zeros is an error; stuck ones already fail the recurrence.
     - ``tests/test_prbs.py`` shows the run of seven ones and the longest run of six zeros. The rule is in ``doc/controller.md``; the checker and its bench are not built yet.
