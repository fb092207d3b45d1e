# muntjac-biquad: build and run.
#   make          netlists, then the whole biquad at typical (tb_biquad_tone), figures printed
#   make test     the project's own tests, then signoff run on every configuration (what CI runs)
#   make layout   the drawn cells (Magic, batch): build/gds/muntjac_int1.gds, muntjac_int2.gds and
#                 muntjac_sw.gds, each with its route table printed
#   make lvsnet   the integrators' LVS references: build/lvs/muntjac_int1.spice, muntjac_int2.spice
#   make pex      their extracted netlists for simulation, fingers merged: build/pex/CELL.spice, with
#                 each p/n pair's wiring capacitance and mismatch printed
#   make crossings  the block benches at the crossings, outside CI: doc/crossings.md (JOBS=2: two
#                 simulations at once)
#   make datasheet RUN="signoff run on a clean clone of COMMIT, .ci/run, DATE"
#                 doc/datasheet.md and doc/datasheet_*.png from the last sign-off run's folders
#                 (build/signoff/muntjac and the drawn cells' own folders, left by make test or CI), which
#                 RUN names; DATASHEET_FLAGS="--no-model" while the error model has not run,
#                 "--no-mismatch" while doc/mismatch.md is absent (the datasheet then says so)
#   make mismatch  the 2 MHz tone over 30 mismatch samples, INT1 extracted, outside CI: doc/mismatch.md
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3
JOBS       ?= 2
MISMATCH_JOBS ?= 3

.PHONY: int1-alone int2-alone all setup netlists typical test unit signoff crossings mismatch clean layout lvsnet pex datasheet
KLPYTHON   ?= $(or $(PYTHON_EXE),python3)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN      := muntjac_sw muntjac_int1 muntjac_int2
INT1LEAVES := $(foreach c,sc1 ota cmfb sw tg,build/xschem/muntjac_$(c).spice)
INT2LEAVES := $(foreach c,sc2 ota cmfb sw tg,build/xschem/muntjac_$(c).spice)
all: typical

# Python packages the project imports, pinned; the EDA tools (ngspice, xschem, Magic, KLayout's
# Python module, signoff) and the kit come with the machine and are checked, not installed.
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	@for tool in ngspice xschem signoff patch magic; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@$(KLPYTHON) -c 'import klayout.db' || { echo "missing: the klayout module in $(KLPYTHON)"; exit 1; }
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

# The drawn cells: a Magic Tcl script each (INT2's and the switch's source INT1's procedures), run
# in batch from a clean cell folder (a stale .mag of a generated device would be read in place of
# the new one). Each script prints its route table (ROUTE lines of its log). Magic writes no
# EXTBlock over the rppd: KLayout adds it to the integrators.
layout: $(DRAWN:%=build/gds/%.gds)
build/gds/%.gds: layout/%.tcl layout/muntjac_int1.tcl layout/rppd_extblock.py
	@command -v magic >/dev/null || { echo "missing tool: magic"; exit 1; }
	rm -rf build/layout/$* && mkdir -p build/gds && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/gds/$*.log 2>&1 \
	  || { tail -20 build/gds/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/gds/$*.log; exit 1; }
	@sed -n 's/^ROUTE /  /p' build/gds/$*.log
	$(if $(filter muntjac_int%,$*),$(KLPYTHON) layout/rppd_extblock.py $@)

# The integrators' LVS references: spice/CELL.spice and its leaves without their estimated wire loads.
lvsnet: build/lvs/muntjac_int1.spice build/lvs/muntjac_int2.spice
build/lvs/muntjac_int1.spice: spice/muntjac_int1.spice layout/lvsnet.py $(INT1LEAVES)
	@mkdir -p build/lvs
	$(PYTHON) layout/lvsnet.py spice/muntjac_int1.spice $(INT1LEAVES) > $@.tmp && mv $@.tmp $@
build/lvs/muntjac_int2.spice: spice/muntjac_int2.spice layout/lvsnet.py $(INT2LEAVES)
	@mkdir -p build/lvs
	$(PYTHON) layout/lvsnet.py spice/muntjac_int2.spice $(INT2LEAVES) > $@.tmp && mv $@.tmp $@

# The extracted netlists as simulated: Magic's extraction (signoff extract, capacitance only, run with
# -D pex= since the file is what that extraction makes) with each transistor's fingers merged back
# into one device (layout/merge_fingers.py). For the integrators, each p/n pair's wiring capacitance
# and mismatch is printed (layout/netcaps.py), and a pair more than 2 % apart fails.
PAIRS_NOT  := vbp xota_vcp xota_rp
SHOWN      := p1 p1b p2 p2b p1e p2e vcm vsum
pex: $(DRAWN:%=build/pex/%.spice)
build/pex/muntjac_sw.spice: CONFIG := signoff/muntjac_sw.toml
build/pex/muntjac_int1.spice: CONFIG := signoff/muntjac_int1.toml
build/pex/muntjac_int2.spice: CONFIG := signoff/muntjac_int2.toml
build/pex/muntjac_int1.spice: build/lvs/muntjac_int1.spice build/pex/muntjac_sw.spice
build/pex/muntjac_int2.spice: build/lvs/muntjac_int2.spice build/pex/muntjac_sw.spice
build/pex/%.spice: build/gds/%.gds layout/merge_fingers.py layout/netcaps.py
	@mkdir -p build/pex
	signoff extract -D pex= $(CONFIG) $* > build/pex/extract_$*.log 2>&1 \
	  || { tail -20 build/pex/extract_$*.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice > $@.tmp && mv $@.tmp $@
	$(if $(filter muntjac_int%,$*),$(PYTHON) layout/netcaps.py $@ --not $(PAIRS_NOT) --show $(SHOWN) --limit 2 \
	  || { rm -f $@; exit 1; })

typical: netlists layout lvsnet pex
	signoff sim signoff/muntjac.toml tb_biquad_tone --corner typical

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: netlists layout lvsnet pex
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: netlists unit signoff int1-alone int2-alone

# Stand-ins for the rows int1_settling and int2_settling of muntjac_int1.toml and muntjac_int2.toml
# while signoff cannot judge them (signoff/pending): each drawn integrator alone, extracted, in its
# settling bench at the row's corners, with the IP's bias and phase generator from their schematics
# and the other integrator's branch (INT2's C12, INT1's C21) on the drawn switch as its load;
# signoff sim's own line for the row must say met.
int1-alone int2-alone: int%-alone: netlists layout lvsnet pex
	signoff sim signoff/muntjac_int$*.toml tb_int$*_settle --out build/int$*_alone > build/int$*_alone.log 2>&1 \
	  || { cat build/int$*_alone.log; exit 1; }
	@cat build/int$*_alone.log
	@grep -q '^row int$*_settling, met ' build/int$*_alone.log \
	  || { echo "int$*-alone: int$*_settling is not met on the extracted INT$*"; exit 1; }

# Each block bench once at the four crossings of crossings/muntjac_crossings.toml (outside signoff/,
# so CI does not run it), by signoff sim; doc/crossings.md from signoff's own tables of the runs.
crossings: netlists
	JOBS=$(JOBS) crossings/run.sh

# The datasheet from the last sign-off run (muntjac/datasheet.py): it reads the run folders, never
# runs a simulation, and fails on any input missing or garbled, writing nothing.
RUN             ?=
DATASHEET_FLAGS ?=
DATASHEET_OUT   ?= doc
datasheet:
	@test -n "$(RUN)" || { echo 'datasheet: name the run: make datasheet RUN="signoff run on a clean clone of COMMIT, .ci/run, DATE"'; exit 1; }
	$(PYTHON) -m muntjac.datasheet build/signoff/muntjac build/signoff/muntjac_int1 build/signoff/muntjac_int2 build/signoff/muntjac_sw --run "$(RUN)" --out $(DATASHEET_OUT) $(DATASHEET_FLAGS)

# tb_biquad_tone over 30 fixed-seed mismatch samples at typical (mismatch/muntjac_mismatch.toml,
# outside signoff/, so CI does not run it), by signoff sim; doc/mismatch.md from signoff's own
# per-sample values of the run. Mismatch brings back the even harmonics that the differential
# circuit cancels: hd2_db is the figure to watch. About 100 s of one core a sample: some 17 minutes
# with three simulations at once (MISMATCH_JOBS).
mismatch: netlists layout lvsnet pex
	JOBS=$(MISMATCH_JOBS) mismatch/run.sh

clean:
	rm -rf build
