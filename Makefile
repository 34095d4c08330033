# ============================================================================
# Makefile    HOKDEC build, tests and sign-off
# ============================================================================

PDK        := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS      := lna_input lna_stage2 lna_stage3 decap en_receiver
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
PYTHON     ?= python3
JOBS       ?= $(shell nproc)

export PDK PDK_ROOT

.DELETE_ON_ERROR:

.PHONY: all setup netlists test signoff check typical crossings plots op-table decap-admittance linearity layout-png \
        rail-transfer enable-levels characteristics touchstone linearity-corners clean

all: netlists

# leaf netlists
# xschem wants a user folder even with an empty HOME.
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "xschem could not find a symbol of $*"; rm -f $@; exit 1; }

# python packages
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# tests and sign-off
test: setup netlists
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, and the pending list is printed whatever the
# verdict.
signoff: setup netlists layout extracted
	@status=0; \
	signoff run signoff/hokdec.toml -j $(JOBS) || status=$$?; \
	signoff run signoff/hokdec_core.toml -j $(JOBS) || status=$$?; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

typical: setup netlists layout extracted
	signoff sim signoff/hokdec.toml ac noise supply stability power function --corner tt

# outside CI
SIGNOFF_CORNERS := tt,ss_cold,ss_hot,ss_hot_fastpass,ff_cold
CROSSINGS       := ss_cold_fastpass,ff_cold_slowpass,ff_hot_low,tt_vdd_low,tt_vddq_low

crossings: setup netlists layout extracted
	signoff sim benches/crossings.toml ac noise supply stability startup function --corner $(CROSSINGS)

# datasheet tables and curves
# RUN is the spec folder of a whole sign-off run. LABEL, RAIL_LABEL and
# ENABLE_LABEL name the runs as the datasheet cites them (command, commit,
# date); nothing can tell them from the run folders, so they must be given.
RUN        ?= build/signoff/hokdec/spec
RAIL_RUN   ?= build/signoff/rail_transfer.sim.rail_transfer/spec
ENABLE_RUN ?= build/signoff/hokdec.sim.enable/spec

labels = $(foreach name,$(1),$(if $($(name)),,$(error $(name) must name its run by command, commit and date)))

characteristics: setup
	$(call labels,LABEL ENABLE_LABEL)
	$(PYTHON) doc/characteristics.py electrical --run $(RUN) --label "$(LABEL)" --out doc/characteristics.rst
	$(PYTHON) doc/characteristics.py enable --run $(ENABLE_RUN) --label "$(ENABLE_LABEL)" --out doc/enable_levels.rst

plots: setup
	$(call labels,LABEL RAIL_LABEL)
	$(PYTHON) doc/plots.py --run $(RUN) --label "$(LABEL)" --rail-run $(RAIL_RUN) --rail-label "$(RAIL_LABEL)"

# layout picture for the datasheet
layout-png: layout
	$(PYTHON_EXE) doc/layout_plot.py

op-table: setup netlists layout extracted
	signoff sim signoff/hokdec.toml op --corner $(SIGNOFF_CORNERS)
	$(PYTHON) doc/op_table.py

# damping of each decap alone, on the schematic
decap-admittance: setup netlists
	signoff sim benches/decap_admittance.toml decap_admittance --corner tt --schematic

# P1dB, IIP3 and IIP2 by transient tones at typical, on the extracted core,
# then on mismatch samples 1 and 2, each untrimmed and at the code that the
# iip2 bench chooses for it (signoff sim takes two samples at least)
linearity: setup netlists layout extracted
	signoff sim benches/linearity.toml linearity --corner tt
	signoff sim benches/linearity.toml linearity_trimmed --corner tt --samples 2 -j 2

# the same tones at the five sign-off corners
linearity-corners: setup netlists layout extracted
	signoff sim benches/linearity.toml linearity --corner $(SIGNOFF_CORNERS) -j 5

# rail transfer with both decaps and with neither, on the schematic
rail-transfer: setup netlists
	signoff sim benches/rail_transfer.toml rail_transfer --corner tt --schematic

# EN thresholds at the sign-off corners, on the extracted core
enable-levels: setup netlists layout extracted
	signoff sim signoff/hokdec.toml enable --corner $(SIGNOFF_CORNERS) -j 2

# S-parameters of the extracted core in its package, into build/touchstone
touchstone: setup netlists layout extracted
	signoff sim benches/touchstone.toml touchstone --corner tt

# layout
# Magic leaves EXTBlock out of the rppd cells it writes, so KLayout adds it.
# The core's script sources every block script that exists.
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= $(PYTHON)
BLOCK_TCL  := $(wildcard layout/decap.tcl layout/lna.tcl layout/en_receiver.tcl)
LAYOUT_GDS := $(BLOCK_TCL:layout/%.tcl=build/layout/%.gds) build/layout/hokdec_core.gds
CORE_LVS   := build/netlist/hokdec_core.spice

.PHONY: layout

layout: $(LAYOUT_GDS) $(CORE_LVS)

# every block script sources the shared drawing procedures
$(LAYOUT_GDS): layout/draw.tcl
build/layout/hokdec_core.gds: $(BLOCK_TCL)

# LVS schematic of the core: xschem's leaf netlists as plain subcircuits,
# then the core without its estimated wire loads
$(CORE_LVS): $(NETLISTS) spice/hokdec_core.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(NETLISTS) > $@
	grep -v -i '^cw_' spice/hokdec_core.spice >> $@
	@grep -q -i '^\.subckt hokdec_core ' $@ || { echo "no hokdec_core subcircuit in $@"; exit 1; }

build/layout/%.gds: layout/%.tcl layout/write_gds.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $(@D)/$*.magic.gds
	BLOCK=$* GDS=$(@D)/$*.magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/write_gds.tcl </dev/null > $(@D)/$*.magic.log 2>&1 \
		|| { cat $(@D)/$*.magic.log; exit 1; }
	@test -s $(@D)/$*.magic.gds || { echo "Magic wrote no GDS for $*; see $(@D)/$*.magic.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(@D)/$*.magic.gds $@

# extracted core with the parallel fingers of each device merged
EXTRACTED := build/extracted/hokdec_core.merged.spice

.PHONY: extracted

extracted: $(EXTRACTED)

$(EXTRACTED): build/layout/hokdec_core.gds $(CORE_LVS) layout/merge_fingers.py
	signoff extract signoff/hokdec_core.toml hokdec_core
	$(PYTHON) layout/merge_fingers.py build/extracted/hokdec_core.spice $@ $(CORE_LVS)

clean:
	rm -rf build
