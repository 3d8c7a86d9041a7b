# lane at a coarse against a 1 ps maximum step, one pair of runs a corner (outside CI; make -j8 lane-step)
STEP_COARSE_PS ?= 3
STEP_CORNERS := $(CORNERS) ss_hot_wire2x ss_cold_wire2x
LANE_INPUTS := benches/lane.py benches/measure.py benches/training.py benches/train.py benches/characterise.py \
  $(wildcard rtl/*.sv) $(wildcard netlist/*.sp) $(LEAF_NETLISTS) build/channel/channel.sp

.PHONY: lane-step

lane-step: $(STEP_CORNERS:%=build/step/%.txt)
	@for corner in $(STEP_CORNERS); do echo "== $$corner"; cat build/step/$$corner.txt; done

build/step/%-fine.txt: build/corners/%.spice $(LANE_INPUTS) .venv/.stamp
	@mkdir -p build/step
	$(PYTHON) -m benches.lane --corner $* --max-step-ps 1 --run-dir build/runs/step-$*-fine > $@ 2>&1 || { tail -20 $@; exit 1; }

build/step/%-coarse.txt: build/corners/%.spice $(LANE_INPUTS) .venv/.stamp
	@mkdir -p build/step
	$(PYTHON) -m benches.lane --corner $* --max-step-ps $(STEP_COARSE_PS) --run-dir build/runs/step-$*-coarse > $@ 2>&1 || { tail -20 $@; exit 1; }

build/step/%.txt: build/step/%-fine.txt build/step/%-coarse.txt
	$(PYTHON) -m benches.step_check build/runs/step-$*-fine build/runs/step-$*-coarse > $@
	@grep -h '^lane_cpu_s' $^ | sed 's/^/# /' >> $@

# eyes at tt and ss_hot, bathtub, training trace and margin scan at tt (by default the last signoff run's)
LANE_TT ?= build/signoff/rx_lane/spec/lane/tt
LANE_SS_HOT ?= build/signoff/rx_lane/spec/lane/ss_hot
PLOT_RUN ?= signoff run $$(date -r $(LANE_TT)/lane.dat +%F)
PLOT_RUN_SS_HOT ?= signoff run $$(date -r $(LANE_SS_HOT)/lane.dat +%F)
.PHONY: plots
plots: .venv/.stamp
	$(PYTHON) -m benches.plot_eye $(LANE_TT) doc/eye_tt.png \
	  --title "tt, schematic, $(PLOT_RUN), bench lane (drawn by benches/plot_eye.py)"
	set -- $$($(PYTHON) -c 'import json,sys; c=json.load(open(sys.argv[1])); print(c["pole"], c["mix"], c["tap"])' \
	  $(LANE_TT)/model/codes.json) && \
	  $(PYTHON) -m model.stateye $(LANE_TT)/model/params.json --pole $$1 --mix $$2 --tap $$3 --plot doc/bathtub_tt.png
	$(PYTHON) -m benches.plot_training $(LANE_TT)/model/trace.csv doc/training_tt.png \
	  --title "rx_ctrl training on the model at tt, $(PLOT_RUN), bench lane"
	$(PYTHON) -m benches.plot_eye $(LANE_SS_HOT) doc/eye_ss_hot.png \
	  --title "ss_hot, schematic, $(PLOT_RUN_SS_HOT), bench lane (drawn by benches/plot_eye.py)"
	$(PYTHON) -m benches.plot_margin_scan $(LANE_TT)/model doc/margin_scan_tt.png \
	  --title "rx_ctrl margin scan on the model at tt, $(PLOT_RUN), bench lane (drawn by benches/plot_margin_scan.py)"
.PRECIOUS: build/step/%-fine.txt build/step/%-coarse.txt
