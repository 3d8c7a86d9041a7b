# controller closed-loop bench and training on the lane model (cocotb on Icarus)

LOGIC_SOURCES := $(wildcard rtl/*.sv) $(wildcard benches/logic/*.py) benches/logic_bench.py benches/train.py \
  model/bitsim.py model/params.py model/pulse.py model/stateye.py

.PHONY: logic-bench train logic-test logic-fault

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

# the deliberate bug of tests/faults/fault_logic.patch on a copy of the tree: the bench must fail
LOGIC_FAULT_DIR := build/logic/fault

logic-fault: .venv/.stamp
	rm -rf $(LOGIC_FAULT_DIR) && mkdir -p $(LOGIC_FAULT_DIR)/tree
	cp -r benches model rtl $(LOGIC_FAULT_DIR)/tree/
	cd $(LOGIC_FAULT_DIR)/tree && patch -p1 < $(CURDIR)/tests/faults/fault_logic.patch
	cd $(LOGIC_FAULT_DIR)/tree && $(abspath $(PYTHON)) -m benches.logic_bench > ../logic_bench.txt 2>&1 \
	  || { cat ../logic_bench.txt; echo "logic-fault: the bench did not run"; exit 1; }
	@cat $(LOGIC_FAULT_DIR)/logic_bench.txt
	@grep -qE '^failures = [1-9]' $(LOGIC_FAULT_DIR)/logic_bench.txt \
	  || { echo "logic-fault: the bench missed the deliberate bug"; exit 1; }
	@echo "logic-fault: the bench caught the deliberate bug"
