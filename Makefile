# esker-scan receive lane: netlists, channel, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PYTHON ?= .venv/bin/python
CORNERS := tt ss_hot ss_cold ff_cold
LIMITS := signoff/rx_lane.limits.toml

LEAVES := $(patsubst xschem/leaves/%.sch,%,$(wildcard xschem/leaves/*.sch))
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CORNER_HEADERS := $(CORNERS:%=build/corners/%.spice) $(CORNERS:%=build/corners/%_wire2x.spice)
SYMBOLS := $(wildcard xschem/symbols/*.sym)

.PHONY: all netlists corners channel venv test lane clean
.DELETE_ON_ERROR:

all: venv netlists corners channel build/spiceinit

venv: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# leaves
netlists: $(LEAF_NETLISTS)

build/xschem/%.spice: xschem/leaves/%.sch xschem/xschemrc $(SYMBOLS)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; exit 1; }

# corner headers for block testbenches
corners: $(CORNER_HEADERS)

build/corners/%_wire2x.spice: scripts/corner_header.py $(LIMITS)
	@mkdir -p build/corners
	python3 scripts/corner_header.py $(LIMITS) $* $@ --wire-scale 2

build/corners/%.spice: scripts/corner_header.py $(LIMITS)
	@mkdir -p build/corners
	python3 scripts/corner_header.py $(LIMITS) $* $@

# channel
channel: build/channel/channel.sp

build/channel/channel.sp: model/channel.py .venv/.stamp
	@mkdir -p build/channel
	$(PYTHON) -m model.channel --spice $@

build/spiceinit:
	@mkdir -p build
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $@

# lane at tt: the README's first command
lane: all
	signoff sim signoff/rx_lane.toml lane --corner tt

# the build, then unit tests beside the whole sign-off: the README's second command
# The unit tests take about two minutes of one core, which the sign-off would otherwise wait for.
test:
	$(MAKE) --no-print-directory -j8 all rtl
	$(MAKE) --no-print-directory -j2 --output-sync=target unit-tests sign-off

.PHONY: unit-tests sign-off
unit-tests: all
	$(PYTHON) -m pytest -q tests

sign-off: all
	set -o pipefail; signoff run signoff/rx_lane.toml | tee build/signoff.log; status=$$?; \
	  echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# controller, model and bench targets, one fragment a part
include $(wildcard mk/*.mk)
