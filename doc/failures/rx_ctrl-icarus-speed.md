# Controller simulates slowly in Icarus

## Seen
The first rx_ctrl took 37 s in Icarus (iverilog -g2012, vvp) for 53,000 words of random data, 0.7 ms a word, which is about the length of one training. A closed-loop bench of several trainings would have spent most of its time in the controller rather than in the model.

## Cause
Icarus runs a loop inside an `always_comb` block or a function statement by statement on every evaluation. prbs7_check built its zero runs as an array written and read in the same `always_comb`, and prbs7_check, offset_cal and dfe_lms counted ones with loops. Run on their own for 20,000 words, prbs7_check took 9.7 s and offset_cal 6.0 s.

## Fix
A run of seven zeros is now found as a window of seven zero bits over the word and its history, the ones are counted with `$countones`, and the per-trim logic of offset_cal is a generate loop of continuous assignments. The same 53,000 words now take 5 s. Part selects inside `always_comb` make Icarus print a "sorry: constant selects" notice for each, so that logic stays in continuous assignments. The figures come from throwaway testbenches of random words, run once and not kept.
