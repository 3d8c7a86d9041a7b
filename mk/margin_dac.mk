# slicer E threshold at every margin code, one corner at a time; the top codes again on the I summer at ss_hot
MARGIN_DAC_INPUTS := benches/margin_dac.py benches/margin_summer.py benches/blocks/slicer_threshold.py \
  benches/blocks/sa_slicer_threshold.sp benches/blocks/margin_summer.sp \
  $(LEAF_NETLISTS) build/spiceinit .venv/.stamp

.PHONY: margin_dac_bench margin_dac_test

margin_dac_bench: $(CORNERS:%=build/blocks/margin_dac-%.txt)
	@grep -H -E '^(range_pos_mv|range_neg_mv|step_max_mv|step_error_mv|step_mean_mv|top_step_error_mv|cpu_s|summer_cpu_s) ' $^

build/blocks/margin_dac-%.txt: build/corners/%.spice $(MARGIN_DAC_INPUTS)
	@mkdir -p build/blocks
	$(PYTHON) -m benches.margin_dac --corner $* --run-dir build/runs/margin_dac-$* > $@ || { cat $@; exit 1; }

margin_dac_test: .venv/.stamp
	$(PYTHON) -m pytest -q tests/test_margin_dac.py tests/test_margin_summer.py
