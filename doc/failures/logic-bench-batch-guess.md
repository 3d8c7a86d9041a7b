# Training: a batch size that followed the last batch cost more than it saved

The first batched training (benches/train.py on tests/cases/params_tt.json, RTL in Icarus around the model, 2026-12-21) guessed the next batch from the last one: 64 words when a batch ran to its end, otherwise one and a half times the words the last batch had played. It took 16.8 CPU s against 16.5 s for the word-by-word bench, with the same codes and trace.

## Cause

cProfile of the run showed 226,592 words worked out for 60,855 words played. Runs of steady codes are mostly 10 words long (the margin steps), but every run that reached its end raised the next guess to 64, and every word ahead still went through `LaneSim.word()` one at a time, about 20 µs each. The time cocotb no longer spent on every word went into words that were thrown away.

## Fix

The guess is now a fixed 17 words, the word at the load and 16 more, just over the 10 of a margin step, and `LaneSim.ahead()` works out the voltages of the whole batch in one go and decides each I and Q pair by one table look-up, about 4 µs a word after a fixed 36 µs a batch. Training on the same file then took 8.7 CPU s against 16.6 s for the word-by-word bench, run side by side (doc/controller.md, Simulation speed).
