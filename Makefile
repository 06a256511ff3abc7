# Kascal: every view of every cell, and its sign-off.
#   make        GDS of every signed-off cell, then signoff on every configuration and variant
#   make test   the tests CI runs (.ci/run): pytest, GDS, signoff, own checks, the pending list
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
.DEFAULT_GOAL := all
HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# Machine tools and the kit, checked before anything runs; a missing one stops make with one line.
# clean, lock and fixtures need none of them.
MACHINE_GOALS := $(filter-out clean lock fixtures,$(or $(MAKECMDGOALS),all))
ifneq ($(MACHINE_GOALS),)
need = $(if $(shell command -v $(1) 2>/dev/null),,$(error $(1) is not on PATH: $(2)))
PYTHON_PREFIX := $(shell $(PYTHON) -c "import sys; sys.version_info >= (3, 11) and print(sys.prefix)" 2>/dev/null)
$(if $(PYTHON_PREFIX),,\
  $(error PYTHON=$(PYTHON) does not run Python 3.11 or newer: kascal, its tests and studies run in it))
$(call need,ngspice,signoff's benches and the studies run it)
$(call need,magic,signoff's extraction and LVS run it)
$(call need,netgen,signoff's LVS runs it)
$(call need,klayout,signoff's DRC runs the kit's KLayout deck in it)
$(call need,xschem,make netlist writes the schematics' netlists with it)
$(call need,signoff,make signoff and make test run it)
$(if $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc),,\
  $(error the kit ihp-sg13g2 is not in PDK_ROOT=$(PDK_ROOT): the PCells, models, DRC deck and xschem symbols come from it))
endif

# The package and its test extra in $(PYTHON), once per interpreter, again when pyproject.toml changes.
# Every rule that runs Python has it as an order-only prerequisite. signoff runs `python3 -m kascal...`
# outside the tree, so an interpreter whose kascal is another clone's is installed again.
INSTALLED := $(HERE)build/installed/$(subst /,_,$(PYTHON_PREFIX))
KASCAL_AT := $(shell cd / && $(PYTHON) -c "import kascal, os; print(os.path.dirname(os.path.dirname(kascal.__file__)))" 2>/dev/null)
ifneq ($(KASCAL_AT)/,$(HERE))
.PHONY: $(INSTALLED)
endif
$(INSTALLED): $(HERE)pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -e '$(HERE)[test]'
	@mkdir -p $(@D) && touch $@

# Every cell and block: the files of kascal/cells and kascal/blocks are the one list (kascal.cells.names).
CELLS := $(shell $(PYTHON) -c "from kascal import cells; print(' '.join(cells.names()))")
ifneq ($(MACHINE_GOALS),)
ifneq ($(.SHELLSTATUS),0)
$(error kascal's list of cells did not load: $(PYTHON) -c "from kascal import cells" failed)
endif
endif
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find kascal -name '*.py' 2>/dev/null)

.PHONY: all gds signoff checks check-rings check-topmetal2 test pytest studies ota-layout-study floorplan-study block-study block-mc runtime-study x-switch-study x-switch-table supply-case a2-switch-study mc-rate sizing sizing-smoke sizing-report lock fixtures clean

all: gds netlist signoff

gds: $(GDS)

build/gds/%.gds: $(SOURCES) design/ota_miller.yaml | $(INSTALLED)
	$(PYTHON) -m kascal.gds build/gds $*

# The decks of signoff/supply_case.toml: each switch bench with 1 nH and 1 ohm in each supply.
SUPPLY_DECKS = build/benches/x_switch_package.sp build/benches/a2_switch_package.sp

# primitives must end SIGNOFF PASS (or OPEN on its pending rows); a FAIL stops make.
signoff: gds netlist $(SUPPLY_DECKS) | $(INSTALLED)
	signoff run signoff/primitives.toml
	signoff run signoff/mismatch_amp.toml
	signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=
	signoff run signoff/supply_case.toml

$(SUPPLY_DECKS): benches/x_switch.sp benches/a2_switch.sp benches/studies/supply_case.py | $(INSTALLED)
	$(PYTHON) benches/studies/supply_case.py deck --out build/benches

# own checks that signoff does not make; cap_hand reads the cap_ratio run of `make signoff`;
# cell_list holds the configurations, kascal's cells and signoff/pending together
checks: netlist | $(INSTALLED)
	$(PYTHON) -m kascal.checks.cap_hand build/signoff/primitives/spec/cap_ratio/tt_1v20/run.log
	$(PYTHON) -m kascal.checks.cell_files .
	$(PYTHON) -m kascal.checks.cell_list .
	$(PYTHON) -m kascal.checks.cap_units schematics/*.spice build/netlist/*.spice
	$(PYTHON) -m kascal.checks.review_table doc/design_review.rst
	$(MAKE) --no-print-directory check-rings
	$(MAKE) --no-print-directory check-topmetal2

# Guard-ring continuity from the GDS, on every cell that names RINGS (signoff can't see a missing ring).
RING_CELLS = $(shell $(PYTHON) -c "from kascal import cells; print(' '.join(cells.with_rings()))")
check-rings: gds | $(INSTALLED)
	@set -e; for c in $(RING_CELLS); do \
	  $(PYTHON) -m kascal.checks.guard_ring build/gds/$$c.gds $$c $$($(PYTHON) -c "from kascal import cells; print(' '.join(cells.rings('$$c')))"); \
	done

# TM2.bR from the GDS, on every cell (the kit's deck misses two wide strips side by side).
check-topmetal2: gds | $(INSTALLED)
	@fail=0; for c in $(CELLS); do $(PYTHON) -m kascal.checks.topmetal2_space build/gds/$$c.gds $$c || fail=1; done; exit $$fail

# Studies behind the figures of doc/tgate.md (runs D to G) and of doc/ota_sizing.md (run H2); outside CI,
# output under build/studies/.
studies: gds | $(INSTALLED)
	$(PYTHON) benches/studies/tg_studies.py hand
	$(PYTHON) benches/studies/tg_studies.py sens
	$(PYTHON) benches/studies/tg_studies.py fine
	$(PYTHON) benches/studies/tg_studies.py fault
	mkdir -p build/studies/gds && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/gds/
	cd build/studies/gds && PDK=ihp-sg13g2 ngspice -b ../../../benches/studies/nmos_gds.sp | grep ' = '

# Figures of doc/ota_layout.md: hand UGF and extracted Cc, the extracted-against-schematic table (from
# the two mismatch_amp variants of `make signoff`), the layout pictures. Outside CI.
ota-layout-study: gds netlist | $(INSTALLED)
	$(PYTHON) benches/studies/ota_layout.py hand
	$(PYTHON) benches/studies/ota_layout.py table
	$(PYTHON) benches/studies/ota_layout.py picture

# The part areas of doc/floorplan_cells.md from the GDS, and the picture of the block's array.
floorplan-study: gds netlist | $(INSTALLED)
	$(PYTHON) benches/studies/floorplan_cells.py area
	$(PYTHON) benches/studies/floorplan_cells.py picture

# Figures of doc/ratio.md and doc/phase_drv.md that signoff does not print: the second method for the
# theta editor (an ideal capacitor of the printed change of C2 beside C2, at tt_1v20 and ss_wcs_1v08),
# and phase_drv's skew bench at 17 corners three at a time. Outside CI, output under build/studies/.
block-study: netlist | $(INSTALLED)
	for c in tt_1v20 ss_wcs_1v08; do \
	  signoff sim signoff/mismatch_amp.toml theta --corner $$c --schematic --out build/studies/theta_$$c && \
	  $(PYTHON) benches/studies/theta_parallel.py build/studies/theta_$$c/spec/theta/$$c --out build/studies/theta_parallel_$$c || exit 1; \
	done
	sh benches/studies/drv_corners.sh

# Figures of doc/block_schematic.md from the schematic variant's run (make signoff, or its last line
# alone): sigma(err_pct) over the mc samples against the hand figure, and every row at every corner. Outside CI.
SCH_SPEC = build/signoff/mismatch_amp-schematic
block-mc: | $(INSTALLED)
	$(PYTHON) benches/studies/mc_sigma.py $(SCH_SPEC)/spec
	$(PYTHON) benches/studies/block_table.py $(SCH_SPEC)/spec

# Run P1 of doc/runtime.md: each transient bench whose step ceiling or length changed, at the worst
# corner of the rows that read it, as committed and with the tran line it had before (architecture
# 5.5). mc runs its first two samples in the layout variant (extracted OTAs and bias). Outside CI.
STEP = build/studies/step
STEP_SPICE = $(STEP)/sch/spice
runtime-study: gds netlist | $(INSTALLED)
	signoff sim signoff/mismatch_amp.toml ratio theta resolve --corner ff_bcs_1v32 --schematic --out $(STEP)/sch
	signoff sim signoff/mismatch_amp.toml supply --corner tt_1v20 --schematic --out $(STEP)/supply
	signoff sim signoff/mismatch_amp.toml startup --corner ss_bcs_1v08 --schematic --out $(STEP)/startup
	signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --samples 2 --out $(STEP)/mc
	$(PYTHON) benches/studies/tran_step.py $(STEP)/sch/spec/ratio/ff_bcs_1v32 $(STEP)/sch/spice --tran "tran 0.5n 10.5u 0 2n" --out $(STEP)/ratio
	$(PYTHON) benches/studies/tran_step.py $(STEP)/sch/spec/theta/ff_bcs_1v32 $(STEP)/sch/spice --tran "tran 0.5n 10.5u 0 2n" --out $(STEP)/theta
	$(PYTHON) benches/studies/tran_step.py $(STEP)/sch/spec/resolve/ff_bcs_1v32 $(STEP)/sch/spice --tran "tran 0.5n 10.5u 0 2n" --out $(STEP)/resolve
	$(PYTHON) benches/studies/tran_step.py $(STEP)/supply/spec/supply/tt_1v20 $(STEP)/supply/spice --tran "tran 0.5n 3u 0 2n" --out $(STEP)/supply_runs
	$(PYTHON) benches/studies/tran_step.py $(STEP)/startup/spec/startup/ss_bcs_1v08 $(STEP)/startup/spice --tran "tran 10n 60u 0 50n" --out $(STEP)/startup_runs
	for n in 1 2; do $(PYTHON) benches/studies/tran_step.py $(STEP)/mc/spec/mc/ss_wcs_1v08_sample_$$n $(STEP)/mc/spice --tran "tran 0.5n 10.5u 0 2n" --out $(STEP)/mc_runs_$$n || exit 1; done

# Runs N, L, C, T and H of doc/x_switch.md: the X switch's charge against the bench's numerics, its
# levers at three corners, CA's value at 17 corners in both variants, when in the cycle the charge
# arrives, and the hand charge. Outside CI.
x-switch-study: gds netlist | $(INSTALLED)
	$(PYTHON) benches/studies/x_switch_levers.py numerics
	$(PYTHON) benches/studies/x_switch_levers.py levers
	$(PYTHON) benches/studies/x_switch_levers.py cap
	$(PYTHON) benches/studies/x_switch_levers.py profile
	mkdir -p build/studies/x_switch/hand && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/x_switch/hand/
	cd build/studies/x_switch/hand && PDK=ihp-sg13g2 ngspice -b ../../../../benches/studies/x_switch_hand.sp | grep ' = '

# The tables of doc/x_switch.md from both variants of `make signoff`, against BEFORE, the schematic
# variant's spec folder of a run before CA (run B0: e529406), and run C's bench without CA.
x-switch-table: | $(INSTALLED)
	$(PYTHON) benches/studies/x_switch_table.py $(BEFORE) build/signoff/mismatch_amp-schematic/spec \
	  build/signoff/mismatch_amp-layout/spec build/studies/x_switch/cap/schematic/spec/x_switch/tt_1v20/no_ca/run.log

# Runs P1 and P2 of doc/x_switch.md, the supply case of architecture 1.5 (design review R25): x_switch,
# a2_switch and ratio at the ss and ff corners of 1.08 and 1.32 V, each deck again with 1 nH and 1 ohm in
# each supply, in both variants; then each lever through the package. Outside CI.
supply-case: gds netlist | $(INSTALLED)
	$(PYTHON) benches/studies/supply_case.py case --out build/studies/supply_case
	$(PYTHON) benches/studies/supply_case.py levers --out build/studies/supply_case

# Runs W1, W2 and S of doc/a2_switch.md: A2's summing switch at 17 corners in both variants, and the
# second source of its charge, HOLD less OUT a cycle in the ratio deck at ff_bcs_1v32, times C3. Outside CI.
a2-switch-study: gds netlist | $(INSTALLED)
	signoff sim signoff/mismatch_amp.toml a2_switch --schematic --out build/studies/a2_switch/schematic
	signoff sim signoff/mismatch_amp.toml a2_switch --out build/studies/a2_switch/layout
	$(PYTHON) benches/studies/a2_switch_source.py --out build/studies/a2_switch/source

# The mc deck's miss rate of each row from MC_SAMPLES seeds at ss_wcs_1v08, on the schematic and in
# the layout variant (the cells extracted), its normal-tail figure, and each device group's share of
# sigma(ugf_hz) beside the hand figure (doc/ota_sizing.md). Outside CI.
MC_SAMPLES ?= 400
MC_RATE = build/studies/mc_rate
mc-rate: gds netlist | $(INSTALLED)
	signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --samples $(MC_SAMPLES) --schematic --out $(MC_RATE)/schematic
	signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --samples $(MC_SAMPLES) --out $(MC_RATE)/layout
	$(PYTHON) benches/studies/mc_rate.py $(MC_RATE)/schematic/spec --samples $(MC_SAMPLES)
	$(PYTHON) benches/studies/mc_rate.py $(MC_RATE)/layout/spec --samples $(MC_SAMPLES)
	$(PYTHON) benches/studies/ugf_spread.py groups $(MC_RATE)/schematic --out $(MC_RATE)/spread
	$(PYTHON) benches/studies/ugf_spread.py hand $(MC_RATE)/schematic --out $(MC_RATE)/spread

# Optuna sizing of the OTA (architecture 4, doc/ota_sizing.md): outside CI. It rewrites
# design/ota_miller.yaml, writes the sizes into the schematics, netlists them again and writes
# doc/ota_sizing_figures.md from the new point.
SIZING_TRIALS ?= 150
sizing: netlist | $(INSTALLED)
	$(PYTHON) -m kascal.sizing.ota --trials $(SIZING_TRIALS) --seed 1 --out build/sizing
	$(PYTHON) -m kascal.sizing.annotate design/ota_miller.yaml schematics/
	$(MAKE) --no-print-directory netlist
	$(MAKE) --no-print-directory sizing-report

sizing-report: netlist | $(INSTALLED)
	$(PYTHON) -m kascal.sizing.report --out build/sizing_report

# CI's smoke run of the same code: three trials, the first of them the design file's own point,
# which must still be feasible; the design file is left alone.
sizing-smoke: netlist | $(INSTALLED)
	$(PYTHON) -m kascal.sizing.ota --trials 3 --seed 1 --out build/sizing_smoke --no-write

pytest: netlist | $(INSTALLED)
	$(PYTHON) -m pytest -q tests

test: pytest signoff checks sizing-smoke
	@echo "== signoff/pending =="
	@cat signoff/pending

# Copies the locked specification into the project; CI never calls this (signoff compares the lock).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Table 1 fixture, cut out of the reference text (tests/fixtures/cut_table1.sh says how).
fixtures:
	sh tests/fixtures/cut_table1.sh ../shared/references/tiew-geiger-capacitor-matching-iterative-sc.txt

clean:
	rm -rf build

# Netlists of the xschem schematics (schematics/CELL.sch with its pin order from CELL.sym): xschem in
# batch mode, run in build/sch so that a block finds its children's symbols and schematics there,
# writes the top level as `.subckt CELL ... .ends` (top_is_subckt; lvs_netlist would also swap to
# the kit's lvs_format, MM1 in place of XM1). xschem exits 0 on some errors (a missing
# symbol) and still writes a file, so the netlist and its log are checked too; a bad one is removed.
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The xschem schematics: each schematics/CELL.sch is netlisted (the files are the list).
SCH_CELLS := $(basename $(notdir $(wildcard schematics/*.sch)))

.PHONY: netlist
netlist: $(SCH_CELLS:%=build/netlist/%.spice)

# The schematics are netlisted from copies annotated with design/ota_miller.yaml, so that the
# design file is the one place that the schematic and the layout both read (a fault that edits it
# reaches both views). On committed files the annotation changes nothing (tests check that).
# Every symbol is copied: the SPICE cells (the switches, the cap array) have symbols of type primitive, which
# xschem instantiates by name without a schematic; signoff supplies their subcircuits.
SYMBOLS := $(wildcard schematics/*.sym)
build/sch/annotated: $(SCH_CELLS:%=schematics/%.sch) $(SYMBOLS) design/ota_miller.yaml | $(INSTALLED)
	@rm -rf build/sch && mkdir -p build/sch
	cp $(SCH_CELLS:%=schematics/%.sch) $(SYMBOLS) build/sch/
	$(PYTHON) -m kascal.sizing.annotate design/ota_miller.yaml build/sch
	@touch $@

build/netlist/%.spice: build/sch/annotated
	@mkdir -p build/netlist
	@rm -f $@ build/netlist/$*.log
	cd build/sch && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -q -x -n -s --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]' \
	  -o ../netlist -N $*.spice -l ../netlist/$*.log $*.sch || { rm -f ../netlist/$*.spice; exit 1; }
	@test -s $@ || { echo "$@: xschem wrote no netlist"; exit 1; }
	@if grep -n -i 'IS MISSING\|error\|not found' $@ build/netlist/$*.log; then rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "$@: no .subckt $* ... .ends"; rm -f $@; exit 1; }
