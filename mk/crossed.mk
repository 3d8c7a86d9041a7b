# crossed corners, run once outside CI; the table goes to doc/crossed_corners.md
CROSSED := benches/crossed_corners.toml
CROSSED_NAMES := $(shell python3 -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("$(CROSSED)", "rb"))["crossing"]))' 2>/dev/null)
CROSSED_HEADERS := $(CROSSED_NAMES:%=build/corners/%.spice)

.PHONY: crossed-headers crossed-corners crossed-corners-test

crossed-headers: $(CROSSED_HEADERS)

$(CROSSED_HEADERS): build/corners/%.spice: scripts/corner_header.py $(LIMITS) $(CROSSED)
	@mkdir -p build/corners
	PDK_ROOT=$(PDK_ROOT) python3 scripts/corner_header.py $(LIMITS) $* $@ --crossed $(CROSSED)

# at most two ngspice runs at once, held by the runner's own pool; CROSSED_BENCHES="dfe_settle" reruns
# only those benches and keeps the others' last runs in the table
crossed-corners: $(CROSSED_HEADERS) $(LEAF_NETLISTS) build/spiceinit .venv/.stamp
	@test -n "$(CROSSED_NAMES)" || { echo "no crossings read from $(CROSSED)"; exit 1; }
	$(PYTHON) scripts/crossed_corners.py --jobs 2 $(CROSSED_BENCHES:%=--bench %)

crossed-corners-test: .venv/.stamp
	$(PYTHON) -m pytest -q tests/test_corner_header.py tests/test_crossed_corners.py
