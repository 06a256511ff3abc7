# Kascal: every view of every cell, and its sign-off.
#   make        GDS of every signed-off cell, then signoff on every configuration and variant
#   make test   the tests CI runs (.ci/run): pytest, GDS, signoff, own checks, the pending list
PYTHON ?= python3
CELLS := cap_cc8 cap_cc4 pair_n10 pair_n4 mirror_n_1to2 mirror_p_1to1 tg_4_10 tg_12_30 tg_min
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find kascal -name '*.py')

.PHONY: all gds signoff checks check-rings test pytest studies lock fixtures clean

all: gds signoff

gds: $(GDS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m kascal.gds build/gds $*

# primitives must end SIGNOFF PASS (or OPEN on its pending rows); a FAIL stops make.
signoff: gds
	signoff run signoff/primitives.toml
	signoff run signoff/mismatch_amp.toml
	signoff run signoff/mismatch_amp.toml -D view=schematic

# own checks that signoff does not make; cap_hand reads the cap_ratio run of `make signoff`
checks:
	$(PYTHON) -m kascal.checks.cap_hand build/signoff/primitives/spec/cap_ratio/tt_1v20/run.log
	$(PYTHON) -m kascal.checks.cell_files .
	$(PYTHON) -m kascal.checks.cap_units schematics/*.spice
	$(MAKE) --no-print-directory check-rings

# Guard-ring continuity from the GDS, on every cell that names RINGS (signoff can't see a missing ring).
RING_CELLS = $(shell $(PYTHON) -c "from kascal import cells; print(' '.join(cells.with_rings()))")
check-rings: gds
	@set -e; for c in $(RING_CELLS); do \
	  $(PYTHON) -m kascal.checks.guard_ring build/gds/$$c.gds $$c $$($(PYTHON) -c "from kascal import cells; print(' '.join(cells.rings('$$c')))"); \
	done

# Studies behind the figures of docs/tgate.md (runs D to G); outside CI, output under build/studies/tg/.
studies: gds
	$(PYTHON) benches/studies/tg_studies.py hand
	$(PYTHON) benches/studies/tg_studies.py sens
	$(PYTHON) benches/studies/tg_studies.py fine
	$(PYTHON) benches/studies/tg_studies.py fault

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff checks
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
