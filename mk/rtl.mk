# controller RTL: lint, synthesis and the reset check of rx_ctrl

RTL_MODULES := regs prbs7_check dfe_lms offset_cal margin_scan rx_ctrl
RTL_SOURCES := $(RTL_MODULES:%=rtl/%.sv)

.PHONY: rtl
rtl:
	@for tool in verilator yosys; do \
	  command -v $$tool > /dev/null || { echo "rtl: $$tool not found"; exit 1; }; \
	done
	@mkdir -p build/rtl && rm -f build/rtl/rx_ctrl_proc.json build/rtl/rx_ctrl_synth.json
	@echo "verilator --lint-only -Wall on rx_ctrl"
	@verilator --lint-only -Wall --top-module rx_ctrl $(RTL_SOURCES) > build/rtl/lint.log 2>&1 \
	  || { cat build/rtl/lint.log; echo "rtl: lint failed"; exit 1; }
	@echo "lint clean"
	@echo "yosys read_slang, synth -top rx_ctrl"
	@yosys -q -l build/rtl/synth.log \
	  -p 'read_slang $(RTL_SOURCES) --top rx_ctrl; proc; write_json build/rtl/rx_ctrl_proc.json; synth -top rx_ctrl; tee -o build/rtl/stat.txt stat; write_verilog -noattr build/rtl/rx_ctrl_synth.v; write_json build/rtl/rx_ctrl_synth.json' \
	  > /dev/null 2>&1 || { tail -n 30 build/rtl/synth.log; echo "rtl: yosys failed"; exit 1; }
	@cells=$$(awk '$$2 == "cells" { print $$1; exit }' build/rtl/stat.txt); \
	  test -n "$$cells" || { echo "rtl: no cell count in build/rtl/stat.txt"; exit 1; }; \
	  echo "rtl_cells = $$cells"
	@# Checked after proc as well, because synth can fold a flop left without reset into a constant.
	@echo "every flop with an asynchronous reset, after proc and after synth"
	@python3 -m benches.logic.reset_check --top rx_ctrl build/rtl/rx_ctrl_proc.json build/rtl/rx_ctrl_synth.json \
	  || { echo "rtl: a flop without an asynchronous reset, or no netlist to check"; exit 1; }
