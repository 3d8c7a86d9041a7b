# DFE loop settling at every corner and both wire loads (make -j2 for two runs at once)
DFE_SETTLE_CORNERS := $(CORNERS) $(CORNERS:%=%_wire2x)

.PHONY: dfe_settle_bench

dfe_settle_bench: $(DFE_SETTLE_CORNERS:%=build/blocks/dfe_settle-%.txt)
	@grep -H -E '^(settle_ps|settle_full_scale_ps|tcq_ps|ck_rise_ps|cpu_s) ' $^

# cpu_s is the run's user time, kept beside the deck's figures
build/blocks/dfe_settle-%.txt: benches/blocks/dfe_settle.sp benches/blocks/dfe_settle_measure.sp netlist/dfe.sp \
		$(LEAF_NETLISTS) build/corners/%.spice build/spiceinit
	@mkdir -p build/blocks
	TIMEFORMAT='cpu_s = %U'; { time RUN_DIR=$(CURDIR)/build/runs/dfe_settle-$* scripts/run_deck.sh $< $* > $@.part; } 2>> $@.part \
	  || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@
