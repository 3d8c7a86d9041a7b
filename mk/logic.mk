# controller closed-loop bench and training on the lane model (cocotb on Icarus)

LOGIC_SOURCES := $(wildcard rtl/*.sv) $(wildcard benches/logic/*.py) $(wildcard benches/logic/*.sv) benches/logic_bench.py benches/train.py \
  model/bitsim.py model/params.py model/pulse.py model/stateye.py

.PHONY: logic-bench train logic-test params-tt

logic-bench: .venv/.stamp
	@mkdir -p build/logic
	$(PYTHON) -m benches.logic_bench > build/logic/logic_bench.txt 2>&1 || { cat build/logic/logic_bench.txt; exit 1; }
	@cat build/logic/logic_bench.txt

# demo on the synthetic stand-in parameters
train: build/logic/codes_example.json

build/logic/codes_example.json: $(LOGIC_SOURCES) .venv/.stamp
	@mkdir -p build/logic
	$(PYTHON) -m benches.train --out $@ --trace build/logic/trace_example.csv > build/logic/train_example.txt 2>&1 \
	  || { cat build/logic/train_example.txt; exit 1; }
	@cat build/logic/train_example.txt

logic-test: .venv/.stamp
	$(PYTHON) -m pytest -q tests/test_logic_bench.py tests/test_train.py

# the bench's parameter set: a characterisation at tt, committed as tests/cases/params_tt.json
params-tt: build/corners/tt.spice $(CHARACTERISE_INPUTS) .venv/.stamp
	@mkdir -p build/logic
	$(PYTHON) -m benches.characterise --corner tt --out build/logic/params_tt.json \
	  --run-dir build/runs/params-tt > build/logic/params_tt.log 2>&1 \
	  || { cat build/logic/params_tt.log; exit 1; }
	@cat build/logic/params_tt.log
	$(PYTHON) -m benches.logic.params_file build/logic/params_tt.json tests/cases/params_tt.json \
	  --command "make params-tt"
