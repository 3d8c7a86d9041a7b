# Controller

The controller `rx_ctrl` (rtl/) trains the lane and then keeps it tuned. It runs on word_clk, takes each 16-bit data word and its eight slicer E decisions, and drives the lane codes (CTLE pole and mix, DFE tap, the three slicer trims, the margin of slicer E and cal_en). After reset it trains by itself. It calibrates the slicer offsets at the reset codes, scans the 32 CTLE codes for the largest vertical opening, calibrates again at the code it picked and adapts the tap and the margin one last time. From then on the sign-sign LMS loop keeps adapting tap and margin while `control.lms_run` is set, and a PRBS7 checker watches the data.

Reset is asynchronous and active low on `rst_n`. A two-flop synchroniser in rx_ctrl releases it on word_clk, so every flop leaves reset on the second rising edge after `rst_n` rises.

| File | Module | Contents |
|---|---|---|
| rtl/rx_ctrl.sv | rx_ctrl | top: reset synchroniser, input word register, code multiplexers, guard word |
| rtl/offset_cal.sv | offset_cal | trim search of slicers I, Q and E |
| rtl/dfe_lms.sv | dfe_lms | sign-sign LMS of tap and margin |
| rtl/margin_scan.sv | margin_scan | training sequence and the scan over the 32 codes |
| rtl/prbs7_check.sv | prbs7_check | PRBS7 checker, error count and lock |
| rtl/regs.sv | regs | register block |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| word_clk | in | 1 | word clock, every flop on its rising edge |
| rst_n | in | 1 | asynchronous assert, released synchronously inside |
| data | in | 16 | lane word, bit 0 received first; I samples are the even bits, Q the odd bits |
| err | in | 8 | slicer E's decision on the I sample data[2k] |
| ctle_pole | out | 2 | CTLE pole code |
| ctle_mix | out | 3 | CTLE mix code |
| dfe_tap | out | 6 | DFE tap, sign (bit 5) and magnitude |
| trim_i, trim_q, trim_e | out | 6 | slicer trims, sign (bit 5) and magnitude |
| margin | out | 8 | slicer E threshold, sign (bit 7) and magnitude, −127 to +127 |
| cal_en | out | 1 | isolates the CTLE input and shorts it to its common mode |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_write | in | 1 | write strobe, taken on the rising edge |
| reg_rdata | out | 8 | combinational read of reg_addr |
| train_done | out | 1 | training over (also after cal_fail or scan_fail) |
| cal_fail | out | 1 | the last calibration failed |
| scan_fail | out | 1 | no code of the scan was valid |
| prbs_lock | out | 1 | PRBS7 checker locked |

data and err go into a register on word_clk before any logic uses them, because the deserialiser settles them only 680 ps into the 1280 ps cycle. Every output is driven from flops through logic only, except `reg_rdata`, which also follows `reg_addr`. The codes that training drives are never negative zero, while override codes go out as written.

## Registers

Sixteen 8-bit registers, written on the rising edge of word_clk when `reg_write` is high and read combinationally. Writes to read-only registers and to unused bits are ignored.

| Addr | Name | Bits | Reset |
|---|---|---|---|
| 0 | control | [0] start: writing 1 restarts training (self-clearing); [1] override: the lane codes come from registers 2 to 7; [2] lms_run; [3] prbs_clear: writing 1 clears the PRBS error count (self-clearing) | 0x04 |
| 1 | status (read only) | [0] train_done, [1] cal_done, [2] cal_fail, [3] scan_done, [4] scan_fail, [5] prbs_lock, [6] busy | |
| 2 | ctle | [1:0] pole, [4:2] mix | pole 0, mix 4 |
| 3 | tap | [5:0] dfe_tap | 0 |
| 4 | trim_i | [5:0] | 0 |
| 5 | trim_q | [5:0] | 0 |
| 6 | trim_e | [5:0] | 0 |
| 7 | margin | [7:0], sign (bit 7) and magnitude | 0 |
| 8 | prbs_count_lo | PRBS error count [7:0] (read only, saturating 16-bit count) | 0 |
| 9 | prbs_count_hi | [15:8] (read only) | 0 |
| 10 | scan_margin | vertical margin of the picked code in margin LSB, 0 to 254 (read only) | 0 |
| 11 | scan_code | [1:0] pole, [4:2] mix of the picked code (read only) | 0 |
| 12 | lms_shift | [3:0] step size of the LMS loop as a right shift of its accumulators | 5 |
| 13 | cal_words_lo | words taken by the last calibration [7:0] (read only, saturating) | 0 |
| 14 | cal_words_hi | [15:8] | 0 |
| 15 | id | reads 0x5A | |

Reads of 2 to 7 return the codes in use, that is the outputs. Writes to them set the override values, which reach the outputs only while `override` is set. The start and prbs_clear bits read back as 1 for the one cycle in which they act. `cal_done` is set when a calibration ends without failure and cleared when the next one starts. `scan_done` is set when the scan has run through all 32 codes, whatever it found, and `busy` is set until training is over.

While `override` is set, training and the LMS loop hold where they are (no state, count or time-out moves), cal_en is low and the PRBS checker counts. When `override` is cleared, training goes on from where it was held. A start written while override is set takes effect once it is cleared.

## Training sequence

| Step | Codes | Ends | Words in the test lane |
|---|---|---|---|
| launch | reset codes: pole 0, mix 4, tap 0, margin 0 | next word | 1 |
| calibration | cal_en set, tap and margin forced to 0 | seventh count agreed, or cal_fail | 127 |
| scan | each of the 32 codes in turn | last code | 56,810 (2,566 for the picked code, with edges near ±74) |
| apply | the picked code, or the reset codes if none was valid | next word | 1 |
| calibration again | at the picked code | as above | 127 |
| last adaptation | tap and margin adapt from 0 | 2048 words | 2,048 |
| done | LMS runs while lms_run is set | start or reset | |

The figures of the last column come from the behavioural lane of `tests/test_rtl_training.py::test_whole_training` (Icarus, not the Python model), with a main cursor of 150 mV at the best code and 33 to 80 mV at the others, a first post-cursor of 20 mV, 2 mV a margin step and 0.9 mV rms noise (2026-12-21). Training took 59,114 words there, 75.7 µs at 781.25 MHz. A scan code takes 64 + 1024 words to settle and adapt, then 10 words a margin step (8 counted and two around the change, as below), so the scan time grows with the eye.

After cal_fail the scan is skipped and training ends with train_done and cal_fail. If the scan finds no valid code, scan_fail is set and training ends at the reset codes, with tap and margin at 0 and the trims of the first calibration. If the second calibration fails, training ends at the picked code with cal_fail. The LMS loop runs after training only when training succeeded. The sequence starts again after reset or a write of control.start, which clears train_done, cal_fail, scan_done, scan_fail and the scan results.

## The word after a code change

The controller takes the word sampled at a rising edge to have been formed with the codes it drove after the previous edge. A word that follows any change of a lane code (pole, mix, tap, trims, margin or cal_en, including a change by override) is therefore the one in which the DACs may still be switching, and no count or adaptation uses it. rx_ctrl flags it by comparing the codes with those of the previous word.

The words kept out cover a code change that keeps the sign. When the margin or a trim changes sign, the newly selected side of its DAC starts from a gate line at zero and settles over several more words, so the first words that are counted see the DAC short of its new code. The controller's own sequences are not misled by this. A calibration step is decided only by two agreeing counts of eight words, and each scan code starts with 64 words of wait, so a DAC that is still settling can delay a decision but not change it. A host that writes a margin or trim override of the other sign and counts the words that follow must wait those words out itself.

The input register adds a word between sampling and use. The word the blocks see in a cycle was sampled under the codes of the cycle before, so it counts only when the codes were steady then and are still the same now. For a code change at edge n this keeps out two words, the one in flight from before the change (its counts would go to the new code) and the one sampled while the codes switched. Note that a plain one-word delay of the flag would miss the first of them, and at the start of a calibration it would count a word of live data as a calibration sample. The PRBS checker is the only consumer that still sees these words. Its enable follows cal_en one word late, so that it lines up with the registered word.

## Loop latency

A decision on a lane word reaches the codes two words after the word was sampled, and three in the LMS loop. The input register takes one word, and dfe_lms registers each word's summed signs and adds them into its accumulators on the word after. For example, the word formed in cycle n is in the input register after edge n + 1 and its summed signs after edge n + 2, and a tap step it causes is on dfe_tap after edge n + 3. Without the two registers the step was on dfe_tap after edge n + 1. The loops step far slower than this (a margin step takes 10 words, an LMS code step about ten words at the reset shift), so the added words cost time but no stability.

## Offset calibration

With cal_en set every slicer sees its own offset and noise only. offset_cal searches the three trims at once on the same words, each on the ones-count of 64 of its own samples (eight words). Slicer I counts the even data bits, slicer Q the odd bits and slicer E the err bits. A count above 32 means the threshold is too low, so the trim must rise. The three searches share the counting windows but not their steps. Each slicer moves to its next code as soon as its own counts allow, so a slicer that is slow to decide never holds the others back.

The search is a successive approximation in sign and magnitude. The first count, at code 0, gives the sign. The next five test the magnitude bits 16, 8, 4, 2 and 1 in turn, each kept if the count still asks for a larger magnitude. A seventh count is then taken at the final code. For example, an offset of +7.3 mV (the threshold 7.3 mV high, with 2.8 mV a trim LSB) reads few ones at code 0, so the sign is negative, and the search ends at −2 or −3.

A count is taken only when two counts in a row fall on the same side of 32, so each step costs at least 16 words. A count of exactly 32 has no side, which breaks the row, so the count is repeated. A slicer that chatters at its null (exactly half ones, or a side that alternates from count to count) therefore never settles and ends in the time-out, while the other two finish their searches on their own counts. A search that reaches a saturated code (±31) fails only if its seventh count is still clearly on the far side, above 48 at +31 or below 16 at −31. A count within 16 to 48 means the offset lies within about two thirds of a noise sigma of the end, and the code is kept.

Calibration ends when all three searches have taken their seventh count. It ends in cal_fail on a saturated code that fails that test, or when 4096 words have passed since its start. At the time-out every trim whose search has not finished returns to 0, and the finished ones keep their codes. For example, with slicer I chattering at trim +16 and Q and E clean, calibration fails after 4096 words with trim_i at 0 and trim_q and trim_e at their nulls. `cal_words` holds the words it took, about 126 when no count has to be repeated (126 in the test lane). That is seven counts of 16 words and two words kept out at each of the seven code changes, the start included.

## Tap and margin loop

dfe_lms adapts on the I samples decided as 1. For each such sample, sign(err) is +1 when err = 1 (the sample is above slicer E's threshold) and −1 otherwise. The margin moves by sign(err), so it settles at the median level of the ones, and the tap moves by sign(err)·d(k−1), with d(k−1) = +1 when the previous bit (the other phase's decision, data[15] of the previous word for data[0]) was 1. A positive post-cursor lifts the ones that follow a one, so the tap rises and cancels it.

The signs of a word are summed and registered, and on the next word added into an accumulator for each code. That addition is skipped if the loop has stopped or override has been set in between, so the codes stop on the same edge as the loop. A code steps by one when its accumulator reaches +2^lms_shift or −2^lms_shift, and the accumulator is then cleared. Tap and margin stop at ±31 and ±127. With 2 mV a margin step and the reset shift of 5, the loop reaches a 100 mV level (margin 50) from 0 in about 460 words, a 150 mV level in about 670 and a 200 mV level in about 880, within the 1024 words of a scan code. A 250 mV level (margin 125) takes about 1,090 words, longer than a scan code's adaptation. The tap only adapts once the margin has reached the level (below it every one reads err = 1), so at such a code the scan would freeze a tap that has hardly moved. Once adapted, the codes still step about once in ten words, between the two codes on either side of the level. At shift 4 they step twice as often, and at shift 6 a large eye is not reached within 1024 words. These figures come from the testbench of `tests/test_rtl_lms.py` with dfe_lms alone in Icarus, a first post-cursor of 20 mV and 0.9 mV rms noise (2026-12-21).

The loop runs only while training asks for it (the adapt phase of each scan code and the last adaptation) and after a successful training while lms_run is set. It never runs during a calibration.

## Margin scan

The scan takes the codes in the order index = pole·8 + mix. For each code it clears tap and margin and waits 64 words, then lets the LMS loop adapt both for 1024 words and freezes the tap. It then steps the margin up from 0. At each step it watches eight words for a miss, which is err = 0 on an I sample decided as 1. The first code that shows a miss, or +127 if none does, is the upper edge. It then steps down from 0 over the samples decided as 0, where a miss is err = 1, and takes the lower edge the same way, ending at −127. The vertical margin is the upper minus the lower code, so it runs from 0 to 254 and fits scan_margin's eight bits without a sign.

A step ends after eight counted words, but only once it has seen at least one qualifying sample. A step that sees no qualifying sample in 256 words, or a code that takes 4096 words from its start, leaves the code invalid. A code whose edges lie beyond both end codes takes 3,648 words, that is 64 + 1024 words and 256 steps of 10, so only a step that waits for qualifying samples can run a code into the time-out (`tests/test_rtl_scan.py`, margin_scan alone in Icarus with rx_ctrl's two-word guard). A code is valid only if the step at margin 0 passes on both sides, so its upper edge is at +1 or above and its lower edge at −1 or below. The valid code with the largest vertical margin is picked, and the first of equal ones. A lane without a valid code ends in scan_fail at the reset codes. With slicer I stuck, every code times out on its first step. With slicer E stuck at 1, no step up misses but the first step down does, so the lower edge is 0 at every code, and with E stuck at 0 the upper edge is. An eye closed at every code misses at margin 0 as well.

## PRBS7 checker

prbs7_check is self-synchronising on x⁷ + x⁶ + 1. Each bit must equal the XOR of the bits six and seven places back, with the last seven bits of the previous word as history. A correct PRBS7 holds one run of seven ones in every 127 bits and no run of more than six zeros. An all-zero stream passes the recurrence, so a zero that closes a run of seven or more zeros (across word boundaries too) is counted as an error as well. A stream stuck at one already fails the recurrence.

A bit error in a clean stream counts three times, at the bit and at the two later bits that use it as history. The count saturates at 65535 and is cleared by prbs_clear. The lock flag sets after 64 checked bits in a row without error and drops at any error. The checker holds while cal_en is set, because the data is then noise. It drops lock there and leaves the count alone, and after cal_en falls it checks the first word's bits 7 to 15 only, since their history is not yet valid. A bench should write prbs_clear after training, because the scan's poor codes leave errors in the count.

## Checks

`make rtl` lints rx_ctrl and its modules with `verilator --lint-only -Wall` and synthesises it with Yosys (`read_slang`, `proc`, `synth -top rx_ctrl`), writing build/rtl/. It fails if either tool is missing or reports an error, and it needs no waiver. The generic synthesis gives 2916 cells, 372 of them flops (`make rtl`, Yosys 0.69, RTL, 2026-12-21).

`make rtl` then runs the reset check, `benches/logic/reset_check.py`, over the JSON netlists written after `proc` and after `synth`. Every flop must have an asynchronous reset or set to 0 or 1 on a pin that is not tied to a constant. A flop without one, a synchronous reset, a latch, a memory, a cell of unknown type or a missing or unreadable netlist fails `make rtl`. We check the netlist after proc as well, because synthesis can fold a flop without reset into a constant and leave nothing to find (doc/failures/rx_ctrl-flop-without-reset-unseen.md). On the present RTL it finds 68 flop cells after proc and 372 after synth, none without reset (`make rtl`, 2026-12-21). tests/faults/reset_removed.patch removes `trained <= 1'b0` from margin_scan's reset branch, and `tests/test_reset_check.py` applies it to a copy and shows that `make rtl` fails and names `scan.trained`.

`.venv/bin/python -m benches.logic_reset` runs the reset test in Icarus. It takes no corner and ignores the SIGNOFF_* corner variables, using only SIGNOFF_DIR as its run folder. It runs rx_ctrl twice from a fixed seed, holding rst_n low for 8 words each time, and counts the unknown output bits on every word after release.

| Run | Inputs | Length |
|---|---|---|
| random | random data, err and register writes | 512 words |
| training | random data with no register writes, and err that follows slicer I's decisions while the margin is within ±19 and is random beyond | to train_done and 256 words past it, at most 80,000 words |

The training run goes through both calibrations, all 32 scan codes, the last adaptation and the LMS loop after it. It fails unless training ends without cal_fail or scan_fail. The test prints the total of unknown output bits (it must be 0), the words checked and the words the training took. In `signoff sim signoff/rx_lane.toml logic_reset` at f94e234 (RTL, Icarus 13.0, 2026-12-21) it printed `unknown_outputs = 0`, `cycles_checked = 51137` and `training_words = 50368`, in 3.1 s of wall time and 3.5 s of CPU time, the same figures as at 43f39e7, which took 8.8 s of CPU time (section Simulation speed). With the override register left without reset (tests/faults/reset_override_unreset.patch, applied to a copy) the random run reports unknown outputs. An unreset flop read only through an `if`, such as trained, gives no unknown output in either run, which is why the reset check above exists.

The directed tests run the RTL in Icarus with pytest. `tests/test_rtl_prbs.py`, `tests/test_rtl_regs.py`, `tests/test_rtl_lms.py` and `tests/test_rtl_scan.py` test one module or the register bus each, in 4 s or less a test. `tests/test_rtl_training.py` runs rx_ctrl through whole trainings in a behavioural lane written in SystemVerilog, and its five long cases take 4 to 7 s each (pytest at f94e234 on the shared machine, 2026-12-21). `tests/test_reset_check.py` tests the reset check on small modules and runs `make rtl` on a copy of the RTL with and without the planted patch.

## Bench cases

logic_bench (`.venv/bin/python -m benches.logic_bench`) runs rx_ctrl in Icarus under cocotb and closes its loops through the lane model, `model.bitsim.LaneSim`, with one word of latency. By default the model runs on tests/cases/params_tt.json, the parameters of a characterisation of the schematic leaves at tt. `make params-tt` regenerates that file (benches.characterise at tt on two ngspice processes, 121.6 CPU s and 76 s of wall time in the run of 2026-12-21 that made the committed file), and its first key says so. The bench prints the file it used and that key, and it fails if the file is missing. `--params` takes another parameter file. The synthetic stand-in `model.params.example()` is used only by `make train`, the training demo.

| Case | Lane | Pass when |
|---|---|---|
| calibration | offsets of +17.3, −23.9 and +9.6 mV on slicers I, Q and E | every trim within one LSB of its null, no cal_fail |
| calibration_saturation | slicer I offset by 120 mV | cal_fail, trim_i at −31, no scan |
| calibration_timeout | slicer I's null at trim +16, jumping by ±10 mV every 8 words, 5 mV rms noise, Q and E offset by −12.0 and +9.6 mV | cal_fail by the 4096-word time-out, trim_i at 0, trim_q and trim_e nonzero and within one LSB of their nulls, reset codes with tap and margin 0, no scan |
| tap_adaptation | the model | after training and 4096 words of LMS, the tap within 2 LSB of h1 over the tap LSB, then PRBS7 locked with no errors |
| prbs7_clean, prbs7_zeros, prbs7_ones | the model's data replaced by PRBS7, zeros or ones after calibration | lock and no errors on PRBS7, no lock and errors on the other two |
| registers | slicer I offset by 120 mV | id, lms_shift, overrides on the ports and by the bus, each register read against the ports of its own word, the self-clearing bits, status read only, start restarts training |
| scan_pick | the model | the picked code among the top 3 by the noiseless model's margin, and in use |
| slicer_e_stuck | slicer E stuck at 1 on data words, then throughout | scan_fail with the reset codes, tap and margin 0 and no cal_fail, then cal_fail |
| slicer_i_stuck | slicer I stuck at 0 on data words, then throughout | scan_fail with the reset codes, then cal_fail |
| offset_follows_mix | offsets that move with the mix code | a code other than the reset code, every residual within one LSB, and the first trims would not have passed |
| glitch_after_margin_change | every E sample a miss in the word after a margin change | the same code, scan_margin, words, tap and margin as without glitches |

On tests/cases/params_tt.json all 13 cases passed (`signoff sim signoff/rx_lane.toml logic_bench` at aa91019, RTL in Icarus around the model, 2026-12-22), in 30.1 s of wall time and 30.2 s of CPU time (101.3 s of CPU time at 43f39e7, with the same results). Training picked pole 0, mix 4 with a scan_margin of 112, second by the noiseless model's margin (103 LSB against 111 at pole 0, mix 3). The tap settled at 15 against a first post-cursor of 14.59 tap LSB, and with slicer E stuck the scan ended in scan_fail after 76,042 words.

## Simulation speed

The controller runs in Icarus in four places: benches/train.py (the lane and model benches train on it, ten runs in CI and four more under the model fault), logic_bench, logic_reset and the unit tests. A training on tests/cases/params_tt.json took about 16 CPU s at 43f39e7. By cProfile and perf, about 4.7 s of it went into the 32 eye-centre phases of the scan codes (`stateye.centre_phase`, about 0.15 s a code), about 3 s into starting the simulation, about 2 s into Icarus on the RTL and 1.2 s into the model's words. Most of the rest was cocotb waking Python at every falling edge of word_clk and building a LogicArray from lane_out.

### Words in batches

rx_ctrl_bench.sv holds a batch player. At a falling edge the harness reads lane_out and loads the player with up to 17 words worked out ahead at those codes (`Harness.play`). The player puts the first on data and err at once and then one a falling edge for as long as lane_out (every code and flag) stays as it was at the load, and toggles `batch_end` at the first falling edge that plays none. The harness then sets the model back to the state after the last word played, writes the trace rows of the words played and goes on from the falling edge that ended the batch, where it loads the next batch. A margin step takes 10 words, so most batches play 10.

Over a batch every code and flag holds, so the trace and a condition on codes and flags see exactly what they would see word by word. The condition is taken after the first word, and a batch whose first word meets it plays that word alone. `run_until(..., batched=True)` is only for such conditions. The cases that count words or poll the status register (calibration and the PRBS7 cases up to their first calibration) run word by word as before. A wait for the end of a batch has a time-out of the batch length plus two word clocks, so a batch that never starts ends the case with an error (doc/failures/logic-bench-batch-load-toggle.md).

`LaneSim.ahead(codes, count)` returns the words of count calls of `word()` and the lane's state before each of them. It forms the voltages of all the words in one array and then decides an I and Q pair by one look-up in a table of every history and every set of comparisons, so that a word costs about 4 µs after a fixed 36 µs a batch. The noise is kept by block, so a lane set back by `set_state()` reads the same noise rows again. A hook whose offsets follow the codes alone (OffsetFunction) keeps its offsets over a batch, and one whose offsets move from word to word (Chatter) has its words worked out one at a time. A guess that followed the last batch's length worked out 3.7 words for every word played and saved nothing (doc/failures/logic-bench-batch-guess.md).

### Start of a run

cocotb has pytest rewrite the asserts of every module imported after it starts (`COCOTB_REWRITE_ASSERTION_FILES`, `*.py` by default), so numpy, scipy and scikit-rf were rewritten inside vvp on every run. `benches/logic/run.py` now sets the pattern to the test module's own file. A training stopped after one word (`--word-limit 1`) took 3.3 CPU s at 43f39e7 and 1.2 s at aa91019, run side by side, and the test module keeps pytest's assert messages. The simulation also runs with `OPENBLAS_NUM_THREADS=1`, because OpenBLAS's idle threads spun for CPU beside it, and the harness raises the cycle collector's thresholds and freezes the imported modules.

### Model

Every change keeps the model's arithmetic, the same IEEE operations in the same order, so every voltage, table and phase is the same to the last bit.

| Change | Where |
|---|---|
| the eye-centre search and the cursors of a code share one pair of pulse responses, and `_eyes` shares the settled pulses over all its skews and its first cursor table at skew 0 | `LaneSim._table`, `stateye.settled_pulses`, `_eyes` |
| `centre_phase` leaves out the eye height, which only the eye at the trained code needs | `eye_from_cursors(height=False)` |
| `worst_skew` takes heights only for the narrowest eyes, where they break a tie | `stateye.worst_skew` |
| `isi_distribution` adds the distribution to itself in place and halves once at the end; a power of two commutes with rounding, so every bin is the one of halving at each step | `stateye.isi_distribution` |
| `periodic_sum` reads a doubled pattern instead of rolling it | `bitsim.periodic_sum` |

`tests/test_model_stateye.py` compares `isi_distribution` with the plain form bit for bit on 300 random cases, with and without a base, and `tests/test_model_bitsim.py` compares `ahead()` with `word()` over 120 random runs of codes and kept words, across noise blocks. `tests/test_logic_batch.py` trains rx_ctrl batched and word by word in one simulation, plain, with a stuck slicer E and the glitch hook, with offsets that follow the codes and with a chattering slicer, and asks for the same codes and flags on every word.

### Results

Training, `.venv/bin/python -m benches.train --params P --out C --trace T --seed 1`, at 43f39e7 (before) and aa91019 (after), the two run side by side on 2026-12-21 on the shared machine (a load of about 8 on its 8 cores), RTL in Icarus around the model. The parameter files came from `python -m benches.characterise --out P --corner CORNER` on the schematic leaves at 43f39e7, and tt_case is tests/cases/params_tt.json. CPU is user and system time of the whole command.

| Parameters | CPU s before | CPU s after | after / before | codes and trace |
|---|---|---|---|---|
| tt_case | 18.9 | 7.4 | 0.39 | the same, byte for byte |
| tt | 17.1 | 7.8 | 0.45 | the same |
| ss_hot | 14.6 | 6.7 | 0.45 | the same |
| ss_cold | 18.5 | 8.7 | 0.47 | the same |
| ff_cold | 16.3 | 7.5 | 0.46 | the same |
| tt under fault_circuit_model | 10.5 | 4.5 | 0.42 | the same |

A last pass at 767cc70 gave ratios of 0.44 to 0.49 (7.4 against 16.7 CPU s at tt_case). Earlier passes at 210b2b9, 74db150 and 7367409, before the start of a run was cut, gave 0.51 to 0.64. Every pass gave the same codes and traces.

The last row trains on a characterisation at tt of the leaves with tests/faults/fault_circuit_model.patch applied to a copy (`make netlists`, then benches.characterise at 43f39e7), where training ends after 39,065 words at pole 0, mix 2 with a scan_margin of 7.

We have not run CI with these changes. Its 45 to 60 CPU s a training came from eight jobs on eight cores, so only the ratios above carry over. Of the 7 to 9 s left, about 2 s are Icarus on the RTL, about 2 s the eye-centre phases and about 1.3 s the start of the run.

The model bench's own part, `stateye.worst_skew` at the trained codes and the printed eye (`print_eye`), took 1.81, 2.45, 2.60 and 2.43 CPU s at tt, ss_hot, ss_cold and ff_cold at 43f39e7, and 0.89, 1.06, 1.33 and 1.19 s at c7df92d, and 3.05 s against 2.43 s at tt under the model fault, with the same printed lines at every corner (run side by side on 2026-12-21, on the parameter files and trained codes above). It now shares the pulse responses over its 16 skews and the rounds of its centre search, and measures eye heights only where they can decide the worst skew. The bench runs characterisation and training as their own processes and reads their files, so nothing there is worked out twice.

logic_bench, `.venv/bin/python -m benches.logic_bench`, at 43f39e7 and aa91019 side by side on 2026-12-22: 69.3 CPU s before and 31.2 s after (68.8 and 31.2 s of wall time), and 62.1 against 29.5 s in an earlier pair at 210b2b9. The 13 cases passed in both and printed the same lines, word counts, trims, residuals and scan margins included.

logic_reset, `.venv/bin/python -m benches.logic_reset`, at 43f39e7 and e90f67c side by side on 2026-12-21: 4.8 CPU s before and 2.6 s after, with the same `unknown_outputs = 0`, `cycles_checked = 51137` and `training_words = 50368`. reset_tb.sv now runs its bit loop over the outputs only when their reduction XOR is unknown, and reads the I samples as one concatenation. With tests/faults/reset_override_unreset.patch applied to a copy, both count 132 unknown output bits over the 512 random words.

The unit tests, `.venv/bin/python -m pytest -q tests -p no:cacheprovider`, took 97.4 CPU s at 43f39e7 (1058 tests, 98.4 s of wall time) and 78.6 s at 27b2ef9 (1066 tests, 79.4 s), run side by side on 2026-12-22. Earlier pairs gave 104.4 against 86.6 s at aa91019, 121.4 against 103.2 s at f94e234 and 106.0 against 89.1 s at 7367409. The eight new tests take about 3 s, most of it the batched training of `tests/test_logic_batch.py`. The lane testbench of `tests/test_rtl_training.py` works out its levels once instead of on every word and takes its PRBS7 bits and noise a word at a time from tables, and it gives the same result lines in all eight cases (31.6 CPU s of Icarus at 43f39e7 and 25.3 s with this testbench, run side by side on 2026-12-22). The training, figure and corner checks of `tests/test_logic_reset.py` share one run of the command at a corner.
