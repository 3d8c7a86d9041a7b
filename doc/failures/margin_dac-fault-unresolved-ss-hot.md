# margin_dac bench: the circuit fault leaves the top codes unresolved at ss_hot

With `tests/faults/fault_circuit.patch` applied to a copy of the project (bit 5's xn-side unit at 23 fins instead of 32) and the 1.6 uA netlist, `.venv/bin/python -m benches.margin_dac --corner ss_hot` found no threshold at codes 122 to 127 and exited with `margin_dac: no threshold at code 122` after about 23 minutes (schematic, 2026-12-21). The same copy at tt completed and failed both step rows (step_error 12.91 mV, step_max 11.75 mV).

## Cause

Not found. From code 96 up, 35 codes fell back to the decision search at ss_hot, against 6 on the real netlist, and the last six ran out of its tries. The faulty steps themselves were measured (−13.11 mV from 31 to 32, 14.39 mV from 63 to 64, −11.28 mV from 95 to 96).

## Status

Open. The fault is still caught at ss_hot, since a bench that cannot give a threshold fails its check, but not by margin_step_error, and the run takes longer than signoff's 15 minutes.
