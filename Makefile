# Quelt build, checks and sign-off

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC_RC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
VENV := .venv
CELLS := quelt_ring quelt_ccpair quelt_ccpair_small quelt_capunit quelt_capbank3 quelt_finecap quelt_pmirror \
	quelt_npnpair quelt_npnpair_small quelt_vco_drv quelt_vco_core quelt_vco \
	quelt_capunit_odd quelt_capbank3_odd quelt_pmirror_short quelt_pmirror_short2
XSCHEM_CELLS := quelt_vco_drv quelt_vco_core quelt_vco
CORE_PRIMITIVES := quelt_ccpair quelt_pmirror quelt_capbank3 quelt_finecap
PACKAGE := $(wildcard tcl/quelt/*.tcl) layout/setup.tcl layout/sizes.tcl
LAYOUTS := $(CELLS:%=build/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
XSCHEM := xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc

export PYTHON_EXE := $(KLAYOUT_PYTHON)

.PHONY: all layouts benches check-rings check-wide-space check-netlists test-tcl test-python studies sizing breakdown mirror wiring vbhold crossings signoff test clean

all: signoff

layouts: $(LAYOUTS)

# Draw one cell in its own folder
# Magic exits 0 after a script error, so the rule checks that the cell was written.
# Magic writes rppd without EXTBlock, which both the deck and Magic's own GDS reader need, so a KLayout step adds it.
# A block in XSCHEM_CELLS takes its subcircuit from xschem, so the rule neither removes nor requires build/spice for it.
build/gds/%.gds: layout/%.tcl $(PACKAGE) layout/extblock.py
	@echo "build: $*"
	@test -n "$(KLAYOUT_PYTHON)" || { echo "build: set PYTHON_EXE to KLayout's Python"; exit 1; }
	@rm -rf build/work/$* $@ $(if $(filter $*,$(XSCHEM_CELLS)),,build/spice/$*.spice)
	@mkdir -p build/work/$*
	@cd build/work/$* && $(MAGIC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1 || true
	@if grep -q "^Error" build/work/$*/magic.log || [ ! -s $@ ] || \
		$(if $(filter $*,$(XSCHEM_CELLS)),false,[ ! -s build/spice/$*.spice ]); then \
		grep -B2 -A8 "^Error" build/work/$*/magic.log; echo "build: FAIL $*"; rm -f $@; exit 1; fi
	@$(KLAYOUT_PYTHON) layout/extblock.py $@ || { echo "build: FAIL $*"; rm -f $@; exit 1; }

# Prove every device inside a closed guard ring
check-rings: $(LAYOUTS)
	@test -n "$(KLAYOUT_PYTHON)" || { echo "check-rings: set PYTHON_EXE to KLayout's Python"; exit 1; }
	$(KLAYOUT_PYTHON) checks/ring_check.py $(LAYOUTS)

# Check the wide-line metal spaces
# The kit's deck runs M1.e, M1.f, Mn.e and Mn.f as a separation between a metal and its own wide part,
# which KLayout does not flag where two wide lines face each other, so this check applies the kit's values too.
check-wide-space: $(LAYOUTS)
	@test -n "$(KLAYOUT_PYTHON)" || { echo "check-wide-space: set PYTHON_EXE to KLayout's Python"; exit 1; }
	$(KLAYOUT_PYTHON) checks/wide_space.py $(LAYOUTS)

# Extract each cell with Magic alone and compare what the sign-off LVS leaves out
build/check/%.spice: build/gds/%.gds checks/extract.tcl
	@rm -rf build/check/$* $@
	@mkdir -p build/check/$*
	@cd build/check/$* && QUELT_CELL=$* QUELT_GDS=../../gds/$*.gds \
		$(MAGIC) ../../../checks/extract.tcl < /dev/null > magic.log 2>&1 || true
	@test -s build/check/$*/$*.spice || { tail -20 build/check/$*/magic.log; echo "extract: FAIL $*"; exit 1; }
	@cp build/check/$*/$*.spice $@

check-netlists: $(CELLS:%=build/check/%.spice) $(XSCHEM_CELLS:%=build/spice/%.spice) $(VENV)/bin/python
	@status=0; for cell in $(CELLS); do \
		$(VENV)/bin/python checks/netlist_check.py build/spice/$$cell.spice build/check/$$cell.spice $$cell || status=1; \
	done; exit $$status

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $@

test-tcl:
	tclsh tests/quelt.test

test-python: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q -rxX tests

# Run the review studies, which print their figures beside hand values
studies: build/spice/quelt_ccpair.spice build/spice/quelt_vco_drv.spice build/extracted/quelt_vco_drv.spice \
		build/extracted/quelt_ccpair.spice build/extracted/quelt_pmirror.spice $(VENV)/bin/python
	@mkdir -p build/studies
	@cp $(KIT)/libs.tech/ngspice/.spiceinit build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b ../../sizing/offstate_stress.sp 2>&1 | grep -E "^(offstate|switch_width)|rror"
	cd build/studies && PDK=ihp-sg13g2 ngspice -b ../../benches/noise_split.sp 2>&1 | grep -E "^(noise|centre|total|pair|resistor|without)|rror"
	cd build/studies && PDK=ihp-sg13g2 ngspice -b ../../benches/drive_input.sp 2>&1 | grep -E "^drive_input|rror"
	$(VENV)/bin/python sizing/element_q.py --build build/studies/element_q
	$(VENV)/bin/python sizing/driver_parasitics.py --extracted build/extracted/quelt_vco_drv.spice \
		--written build/spice/quelt_vco_drv.spice --build build/studies/driver_parasitics
	$(VENV)/bin/python sizing/pair_parasitics.py --build build/studies/pair_parasitics

build/spice/quelt_ccpair.spice: build/gds/quelt_ccpair.gds
build/spice/quelt_capunit.spice: build/gds/quelt_capunit.gds
build/spice/quelt_capbank3.spice: build/gds/quelt_capbank3.gds
build/spice/quelt_finecap.spice: build/gds/quelt_finecap.gds
build/spice/quelt_pmirror.spice: build/gds/quelt_pmirror.gds

# Place the built core and driver in the assembled VCO
build/gds/quelt_vco.gds: build/gds/quelt_vco_core.gds build/gds/quelt_vco_drv.gds

# Draw the npn pairs' devices with the kit's PCell
build/gds/quelt_npnpair.gds build/gds/quelt_npnpair_small.gds build/gds/quelt_vco_drv.gds: layout/npn_pcell.py

# Netlist a block schematic into its LVS schematic
# Device sizes come from layout/sizes.tcl through xschem/sizes.tcl.
# xschem exits 0 with a missing symbol or a failed size lookup, and writes "IS MISSING", the raw
# tcleval or a "?" value in its place, so the rule looks for those.
build/spice/quelt_vco_drv.spice: xschem/quelt_vco_drv.sch xschem/sizes.tcl layout/sizes.tcl
	@mkdir -p build/spice
	@$(XSCHEM) --tcl 'source xschem/sizes.tcl; set top_is_subckt 1; set undo_type memory' -o build/spice $< > build/spice/quelt_vco_drv.xschem.log 2>&1 || { cat build/spice/quelt_vco_drv.xschem.log; echo "xschem: FAIL $<"; rm -f $@; exit 1; }
	@if [ ! -s $@ ] || grep -qE 'IS MISSING|tcleval|=\?( |$$)' $@ || ! grep -q "^\.subckt quelt_vco_drv " $@; then \
		grep -E 'IS MISSING|tcleval|=\?( |$$)' $@; echo "xschem: FAIL $<"; rm -f $@; exit 1; fi
	@echo "xschem: wrote $@"

# Netlist the core's schematic and append the subcircuits that its primitives' procedures wrote, each once
# The primitives' symbols netlist as instances only, so their subcircuits come from build/spice.
build/spice/quelt_vco_core.spice: xschem/quelt_vco_core.sch xschem/quelt_vco_core.sym $(CORE_PRIMITIVES:%=xschem/%.sym) \
		xschem/sizes.tcl layout/sizes.tcl $(CORE_PRIMITIVES:%=build/spice/%.spice)
	@mkdir -p build/xschem
	@rm -f $@ build/xschem/quelt_vco_core.spice
	@$(XSCHEM) --tcl 'source xschem/sizes.tcl; set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/xschem $< > build/xschem/quelt_vco_core.xschem.log 2>&1 || { cat build/xschem/quelt_vco_core.xschem.log; echo "xschem: FAIL $<"; exit 1; }
	@net=build/xschem/quelt_vco_core.spice; if [ ! -s $$net ] || grep -qE 'IS MISSING|tcleval|=\?( |$$)' $$net || ! grep -q "^\.subckt quelt_vco_core " $$net; then \
		grep -E 'IS MISSING|tcleval|=\?( |$$)' $$net; echo "xschem: FAIL $<"; exit 1; fi
	@cat build/xschem/quelt_vco_core.spice $(CORE_PRIMITIVES:%=build/spice/%.spice) > $@.part
	@twice=$$(awk 'tolower($$1) == ".subckt" {print $$2}' $@.part | sort | uniq -d); if [ -n "$$twice" ]; then \
		echo "xschem: FAIL $@ holds subcircuits twice: $$twice"; rm -f $@.part; exit 1; fi
	@mv $@.part $@
	@echo "xschem: wrote $@"

# Netlist the assembled VCO and append its core's primitives' subcircuits, for a self-contained LVS schematic
# xschem writes the core and the driver from their schematics, so the rule checks that every subcircuit of the
# quelt package that an instance names is defined exactly once and holds an element.
build/spice/quelt_vco.spice: xschem/quelt_vco.sch xschem/quelt_vco.sym xschem/quelt_vco_core.sch xschem/quelt_vco_core.sym \
		xschem/quelt_vco_drv.sch xschem/quelt_vco_drv.sym $(CORE_PRIMITIVES:%=xschem/%.sym) xschem/sizes.tcl layout/sizes.tcl \
		$(CORE_PRIMITIVES:%=build/spice/%.spice) checks/subcircuits.py
	@mkdir -p build/xschem
	@rm -f $@ build/xschem/quelt_vco.spice
	@$(XSCHEM) --tcl 'source xschem/sizes.tcl; set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/xschem $< > build/xschem/quelt_vco.xschem.log 2>&1 || { cat build/xschem/quelt_vco.xschem.log; echo "xschem: FAIL $<"; exit 1; }
	@net=build/xschem/quelt_vco.spice; if [ ! -s $$net ] || grep -qE 'IS MISSING|tcleval|=\?( |$$)' $$net || ! grep -q "^\.subckt quelt_vco " $$net; then \
		grep -E 'IS MISSING|tcleval|=\?( |$$)' $$net; echo "xschem: FAIL $<"; exit 1; fi
	@cat build/xschem/quelt_vco.spice $(CORE_PRIMITIVES:%=build/spice/%.spice) > $@.part
	@python3 checks/subcircuits.py $@.part quelt_vco --expect quelt_vco_core quelt_vco_drv $(CORE_PRIMITIVES) || \
		{ echo "xschem: FAIL $<"; rm -f $@.part; exit 1; }
	@mv $@.part $@
	@echo "xschem: wrote $@"

# Netlist the drive bench into the deck that the sign-off runs
build/benches/drive.spice: benches/drive.sch benches/ibd_mirror.sym xschem/quelt_vco_drv.sym xschem/quelt_vco_drv.sch xschem/sizes.tcl \
		layout/sizes.tcl
	@mkdir -p build/benches
	@$(XSCHEM) --tcl 'source xschem/sizes.tcl; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem:$(CURDIR)/benches' -o build/benches $< > build/benches/drive.xschem.log 2>&1 || { cat build/benches/drive.xschem.log; echo "xschem: FAIL $<"; rm -f $@; exit 1; }
	@if [ ! -s $@ ] || grep -qE 'IS MISSING|tcleval|=\?( |$$)' $@ || ! grep -q "^xdut .* quelt_vco_drv$$" $@ || \
		! grep -q "^xmirror VCC FEED ibd_mirror$$" $@; then \
		grep -E 'IS MISSING|tcleval|=\?( |$$)' $@; echo "xschem: FAIL $<"; rm -f $@; exit 1; fi
	@echo "xschem: wrote $@"

# Netlist the current bench
build/benches/current.spice: benches/current.sch benches/tank_inductor.sym benches/ibd_mirror.sym build/spice/quelt_vco.spice
	@mkdir -p build/benches
	@$(XSCHEM) --tcl 'source xschem/sizes.tcl; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem:$(CURDIR)/benches' -o build/benches $< > build/benches/current.xschem.log 2>&1 || { cat build/benches/current.xschem.log; echo "xschem: FAIL $<"; rm -f $@; exit 1; }
	@if [ ! -s $@ ] || grep -qE 'IS MISSING|tcleval|=\?( |$$)' $@ || ! grep -q "^xdut .* quelt_vco$$" $@ || \
		! grep -q "^xinductor LP LN LCT tank_inductor$$" $@ || ! grep -q "^xmirror VCC FEED ibd_mirror$$" $@; then \
		grep -E 'IS MISSING|tcleval|=\?( |$$)' $@; echo "xschem: FAIL $<"; rm -f $@; exit 1; fi
	@echo "xschem: wrote $@"

benches: build/benches/drive.spice build/benches/current.spice build/spice/quelt_vco_drv.spice \
	build/spice/quelt_vco_core.spice build/spice/quelt_vco.spice

# Extract a cell as the sign-off simulates it
build/extracted/%.spice: build/gds/%.gds signoff/quelt.toml
	signoff extract signoff/quelt.toml $*
	@test -s $@ || { echo "extract: FAIL no $@"; exit 1; }

# Run the drive bench on the extracted driver at the corner crossings, outside CI
crossings: build/extracted/quelt_vco_drv.spice build/benches/drive.spice $(VENV)/bin/python
	$(VENV)/bin/python benches/crossings.py --build build/crossings

# Size the tank from the unit, pair, bank, fine-array, driver and mirror runs under both MOS models, and write its report
SIZING_INPUTS := $(foreach cell,quelt_capunit quelt_ccpair quelt_capbank3 quelt_finecap quelt_pmirror quelt_vco_drv,build/spice/$(cell).spice build/extracted/$(cell).spice)

sizing: $(SIZING_INPUTS) $(VENV)/bin/python
	$(VENV)/bin/python sizing/tank.py --build build/sizing \
		--unit build/spice/quelt_capunit.spice build/extracted/quelt_capunit.spice \
		--pair build/spice/quelt_ccpair.spice build/extracted/quelt_ccpair.spice \
		--bank build/spice/quelt_capbank3.spice build/extracted/quelt_capbank3.spice \
		--fine build/spice/quelt_finecap.spice build/extracted/quelt_finecap.spice \
		--mirror build/spice/quelt_pmirror.spice build/extracted/quelt_pmirror.spice \
		--driver build/spice/quelt_vco_drv.spice build/extracted/quelt_vco_drv.spice

# Split the extracted unit's and bank's capacitance into the switch, pull-downs, pull-ups and wiring
breakdown: build/spice/quelt_capunit.spice build/extracted/quelt_capunit.spice build/extracted/quelt_capbank3.spice \
		$(VENV)/bin/python
	$(VENV)/bin/python sizing/unit_breakdown.py --build build/breakdown --written build/spice/quelt_capunit.spice \
		--unit build/extracted/quelt_capunit.spice --bank build/extracted/quelt_capbank3.spice

# Size the top mirror on its written and extracted netlists, with a Monte Carlo of its ratio
mirror: build/spice/quelt_pmirror.spice build/extracted/quelt_pmirror.spice $(VENV)/bin/python
	$(VENV)/bin/python sizing/mirror.py --build build/mirror \
		--schematic build/spice/quelt_pmirror.spice --extracted build/extracted/quelt_pmirror.spice

# Measure the capacitance and loss that the core's own wiring adds across the tank, against its extracted cells
wiring: build/spice/quelt_vco_core.spice build/extracted/quelt_vco_core.spice $(CORE_PRIMITIVES:%=build/extracted/%.spice) \
		$(VENV)/bin/python
	$(VENV)/bin/python sizing/core_wiring.py --core build/extracted/quelt_vco_core.spice \
		--written build/spice/quelt_vco_core.spice --extracted build/extracted --build build/core_wiring

# Hold VB against the tank swing and a code step on the written core
vbhold: build/spice/quelt_vco_core.spice $(VENV)/bin/python
	$(VENV)/bin/python sizing/vb_hold.py --core build/spice/quelt_vco_core.spice --build build/vb_hold

signoff: $(LAYOUTS) benches
	signoff run signoff/quelt.toml

test: test-tcl test-python check-rings check-wide-space check-netlists sizing mirror
	$(MAKE) signoff

clean:
	rm -rf build
