# lane at tt over 1104 UI, about two hours of one core (outside CI; make lane-long)
LANE_LONG_UI := 1104
LANE_LONG_DIR := build/runs/lane-long-tt
LANE_LONG_INPUTS := benches/lane.py benches/measure.py benches/agreement.py benches/training.py benches/train.py \
  benches/characterise.py $(wildcard rtl/*.sv) $(wildcard netlist/*.sp) $(LEAF_NETLISTS) build/channel/channel.sp

.PHONY: lane-long

lane-long: build/long/tt.txt
	cat $<

# The output grows in tt.txt.part while ngspice runs. A failed run keeps its output as
# tt.failed.txt, since .DELETE_ON_ERROR would otherwise remove the only record of it.
build/long/tt.txt: build/corners/tt.spice $(LANE_LONG_INPUTS) .venv/.stamp
	@mkdir -p build/long
	@rm -f build/long/tt.failed.txt
	start=$$(date +%s); echo "# start $$(date -u +%FT%TZ)" > $@.part; \
	  PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m benches.lane --corner tt --max-step-ps 1 --run-ui $(LANE_LONG_UI) \
	    --run-dir $(LANE_LONG_DIR) >> $@.part 2>&1; status=$$?; \
	  echo "# end $$(date -u +%FT%TZ), wall $$(( $$(date +%s) - start )) s, exit $$status" >> $@.part; \
	  if [ $$status -ne 0 ]; then mv $@.part build/long/tt.failed.txt; tail -20 build/long/tt.failed.txt; exit 1; fi; \
	  mv $@.part $@
