# margin_dac bench: one prime cycle a code costs more than it saves at ss_hot

Two of the three cycles of a well-guessed code are prime, so a prime of one cycle would take a third off the bench. We tried it twice at ss_hot over codes 96 to 120, where slicer E remembers its decisions longest, against the same search with the usual two prime cycles (`benches.margin_dac` search on those codes with the B-source clock, schematic, 2026-12-21):

| Prime | Cycles | Thresholds against two cycles 20 mV below (mV) | Steps (mV) |
|---|---|---|---|
| two cycles 20 mV below | 181 | | 1.61 to 2.70 |
| one cycle 20 mV below | 304 | −1.00 to +0.69 | 1.06 to 3.40 |
| one cycle 80 mV below | 125 | +4.4 to +9.8 | 1.41 to 3.21 |

## Cause

With one cycle 20 mV below, the measured cycle still feels the one before the prime, which decided within a fraction of a millivolt either way. The roots then disagree from cycle to cycle, the refinement takes several rounds and five codes fell back to the decision search, so the run took more cycles than with two. A single deep prime is cheap and its steps are smoother, but it leaves slicer E in another state, and every threshold comes out 4.4 to 9.8 mV higher, more so towards the end of the range. No finer run can say which of the two histories is right, so that does not meet the bench's need to keep its thresholds.

## Fix

None. The prime stays at two cycles 20 mV below at every corner. The memory of the decision before last is the reason given in `margin_dac-bench-quick-history.md`.
