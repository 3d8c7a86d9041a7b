# slicer I offset after trim over 40 mismatch seeds at every corner (make -j2 for two corners at once)
SLICER_MC_CORNERS := $(CORNERS)

.PHONY: slicer_mc_bench slicer_mc-test

slicer_mc_bench: $(SLICER_MC_CORNERS:%=build/blocks/slicer_mc-%.txt)
	@grep -H -E '^(offset_after_trim_mv|offset_before_trim_mv|offset_before_sigma_mv|trim_lsb_mv|saturated_seeds|cal_fail_seeds|cpu_s) ' $^

build/blocks/slicer_mc-%.txt: benches/slicer_mc.py benches/blocks/slicer_threshold.py benches/blocks/sa_slicer_threshold.sp \
		$(LEAF_NETLISTS) build/corners/%.spice build/spiceinit .venv/.stamp
	@mkdir -p build/blocks
	$(PYTHON) -m benches.slicer_mc --corner $* --run-dir build/runs/slicer_mc-$* > $@.tmp \
	  2> build/runs/slicer_mc-$*.log || { tail -5 build/runs/slicer_mc-$*.log; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

slicer_mc-test: .venv/.stamp
	$(PYTHON) -m pytest -q tests/test_slicer_mc.py tests/test_slicer_threshold.py
