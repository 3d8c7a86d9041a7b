# model: stand-in parameters, bitsim speed, statistical eye and unit tests

.PHONY: model-example bitsim-benchmark stateye-example model-test

model-example: build/model/example_tt.json

build/model/example_%.json: model/params.py .venv/.stamp
	@mkdir -p build/model
	$(PYTHON) -m model.params --example $* $@

bitsim-benchmark: .venv/.stamp
	$(PYTHON) -m model.bitsim --benchmark

stateye-example: build/model/example_tt.json
	$(PYTHON) -m model.stateye $< --best --plot build/model/bathtub_example_tt.png

model-test: .venv/.stamp
	$(PYTHON) -m pytest -q tests/test_model_params.py tests/test_model_pulse.py tests/test_model_bitsim.py tests/test_model_stateye.py
