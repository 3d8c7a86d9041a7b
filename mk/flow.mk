# controller through the stock OpenROAD flow on asap7

FLOW_INPUTS := $(wildcard rtl/*.sv) flow/config.mk flow/constraint.sdc flow/stage_hooks.tcl flow/run.sh

.PHONY: flow flow-bench layout-plot flow-test

flow: build/flow/results/asap7/rx_ctrl/base/6_final.gds

build/flow/results/asap7/rx_ctrl/base/6_final.gds: $(FLOW_INPUTS)
	flow/run.sh build/flow

flow-bench: .venv/.stamp
	@mkdir -p build
	$(PYTHON) -m benches.logic_flow --work build/flow > build/flow_bench.txt 2>&1 || { cat build/flow_bench.txt; exit 1; }
	@cat build/flow_bench.txt

# from the last run's GDS, without running the flow
layout-plot:
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} -m benches.plot_layout

flow-test: .venv/.stamp
	$(PYTHON) -m pytest -q tests/test_logic_flow.py
