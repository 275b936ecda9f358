# ---- Makefile : build, typical-corner run and tests of shoal-sense ------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/shoal_sense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  := tt_1v80_27c
BENCHES := ac noise thd psrr loop pd wake range

.PHONY: all build typical test nodeset clean

# build, then run every bench at the typical corner and print its figures
all: typical

build:
	$(MAKE) -C rtl

typical: build
	@for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# what CI runs: unit tests, then the whole sign-off of every configuration; the pending list is
# printed either way
test: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=$$?; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# operating-point guesses for the small-signal benches, after a change to the core
nodeset:
	$(PYTHON) scripts/make_nodeset.py

clean:
	$(MAKE) -C rtl clean
	rm -rf build/signoff
