# muntjac-biquad: build and run.
#   make          netlists, then the whole biquad at typical (tb_biquad_tone), figures printed
#   make test     the project's own tests, then signoff run on every configuration (what CI runs)
#   make crossings  the block benches at the crossings, outside CI: doc/crossings.md
#                 (BENCHES="tb_ota_loop tb_ota_swing" reruns only those; JOBS=2 runs two benches at once)
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3
JOBS       ?= 1
BENCHES    ?=

.PHONY: all setup netlists typical test unit signoff crossings clean
all: typical

# Python packages the project imports, pinned; the EDA tools (ngspice, xschem, signoff) and the kit
# come with the machine and are checked, not installed.
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	@for tool in ngspice xschem signoff patch; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

netlists: setup $(NETLISTS)

# xschem writes one netlist a leaf cell; a netlist without its .subckt line or with an
# unconnected pin is an error, never a silent pass.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem: no .subckt $* in $@"; exit 1; }
	@! grep -n '\bnet[0-9]\+\b' $@ || { echo "xschem: unnamed net in $@ (an unconnected pin?)"; exit 1; }

typical: netlists
	signoff sim signoff/muntjac.toml tb_biquad_tone --corner typical

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: netlists unit signoff

# Each block bench once at the four crossings of crossings/muntjac_crossings.toml (outside signoff/,
# so CI does not run it), by signoff sim; results kept in crossings/results.json.
crossings: netlists
	$(PYTHON) -m muntjac.crossings -j $(JOBS) $(BENCHES)

clean:
	rm -rf build
