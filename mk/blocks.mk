# clock and deserialiser block benches at every corner, both wire loads (make -j2 for two runs at once)
BLOCK_CORNERS := $(CORNERS) $(CORNERS:%=%_wire2x)

.PHONY: clk_buf_bench deser_word_bench

clk_buf_bench: $(BLOCK_CORNERS:%=build/blocks/clk_buf-%.txt)
	@grep -H -E '^(ck_rise_ps|duty_error_ps|skew_ps|clk_power_uw) ' $^

deser_word_bench: $(BLOCK_CORNERS:%=build/blocks/deser_word-%.txt)
	@grep -H -E '^(bit_errors|bits_checked|ld_i_setup_ps|ld_i_hold_ps|ld_q_setup_ps|ld_q_hold_ps|tcq_out_max_ps) ' $^

build/blocks/clk_buf-%.txt: benches/blocks/clk_buf.sp benches/blocks/clk_buf_load.sp netlist/dfe.sp netlist/deser.sp \
		$(LEAF_NETLISTS) build/corners/%.spice build/spiceinit
	@mkdir -p build/blocks
	RUN_DIR=$(CURDIR)/build/runs/clk_buf-$* scripts/run_deck.sh $< $* > $@ || { cat $@; exit 1; }

build/blocks/deser_word-%.txt: benches/blocks/deser_word.py benches/blocks/deser_word.sp netlist/deser.sp \
		$(LEAF_NETLISTS) build/corners/%.spice build/spiceinit .venv/.stamp
	@mkdir -p build/blocks
	RUN_DIR=$(CURDIR)/build/runs/deser_word-$* $(PYTHON) $< $* > $@ || { cat $@; exit 1; }
