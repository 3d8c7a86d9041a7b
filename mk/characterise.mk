# characterisation: the model's parameters at each corner, from block simulations of the schematic leaves

CHARACTERISE_CORNERS := $(CORNERS) $(CORNERS:%=%_wire2x)
CHARACTERISE_INPUTS := benches/characterise.py model/params.py benches/lane.py $(LEAF_NETLISTS) \
  netlist/ctle.sp netlist/dfe.sp netlist/deser.sp build/channel/channel.sp

.PHONY: characterise characterise-corners characterise-test

characterise: build/model/params_tt.json

characterise-corners: $(CHARACTERISE_CORNERS:%=build/model/params_%.json)

# the log keeps the printed figures, CPU time included
build/model/params_%.json: build/corners/%.spice $(CHARACTERISE_INPUTS) .venv/.stamp
	@mkdir -p build/model
	$(PYTHON) -m benches.characterise --corner $* --out $@ > build/model/params_$*.log 2>&1 \
	  || { cat build/model/params_$*.log; exit 1; }
	@cat build/model/params_$*.log

characterise-test: .venv/.stamp
	$(PYTHON) -m pytest -q tests/test_characterise.py
