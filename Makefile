# ---- Makefile : build, typical-corner run and tests of shoal-sense ------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/shoal_sense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  := tt_1v80_27c
BENCHES := ac noise thd psrr loop pd wake range_10u range_40u psrr_range noise_range wake_por \
           model seq_bench seq_reset seq_flow
JOBS    ?= 4
SAMPLES ?= 10

.PHONY: all build typical test nodeset r1-attempts crossed-corners mismatch-wake dr-record \
        release-record clean

# build, then run every bench at the typical corner and print its figures; make -j runs them
# side by side
all: typical

build:
	$(MAKE) -C rtl
	$(MAKE) -C layout
	$(MAKE) -C model

typical: $(addprefix typical-,$(BENCHES))

typical-%: build
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --samples 0

# what CI runs: unit tests, then the whole sign-off of every configuration; the pending list is
# printed either way
test: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=$$?; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# operating-point guesses for the small-signal benches, after a change to the core
nodeset:
	$(PYTHON) scripts/make_nodeset.py

# ---- Records too long for CI, written to doc/records/ --------------------------------------------

# three attempts at the gain's spread with Rf (design review R1)
r1-attempts: build
	scripts/r1_attempt.sh centred "the specified part, its length centred for the corners' mean gain" \
	    l11p00 "XRF   OUT   MIC   VSS         sky130_fd_pr__res_xhigh_po_0p35 l=11.00 m=1"
	scripts/r1_attempt.sh width "every width of the specified part, each length set for 80 kOhm at typical" \
	    w0p35 "XRF   OUT   MIC   VSS         sky130_fd_pr__res_xhigh_po_0p35 l=10.88 m=1" \
	    w0p69 "XRF   OUT   MIC   VSS         sky130_fd_pr__res_xhigh_po_0p69 l=25.36 m=1" \
	    w1p41 "XRF   OUT   MIC   VSS         sky130_fd_pr__res_xhigh_po_1p41 l=54.13 m=1" \
	    w5p73 "XRF   OUT   MIC   VSS         sky130_fd_pr__res_xhigh_po_5p73 l=226.87 m=1"
	scripts/r1_attempt.sh composite "res_xhigh_po and the kit's n-diffusion resistor in series in Rf's place" \
	    nd50 "$$(printf 'XRF   OUT   RFM   VSS         sky130_fd_pr__res_xhigh_po_0p35 l=5.45 m=1\nXRFN  RFM   MIC   VSS         sky130_fd_pr__res_generic_nd w=0.42 l=140 m=1')"

# each block's short benches once at the crossings of the specification's ranges
crossed-corners: build
	JOBS=$(JOBS) scripts/crossed_corners.sh doc/records/crossed_corners.md ac loop psrr noise pd

# the wake-up under mismatch at the typical corner, SAMPLES fixed-seed samples
mismatch-wake: build
	scripts/mismatch_wake.sh doc/records/mismatch_wake.md $(SAMPLES) $(JOBS)

# the input dynamic range from the model, its parameters from the model bench at each corner
dr-record: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_70c --samples 0 \
	    --out build/dr_record -j 3
	$(PYTHON) python/shoal_model.py dr-record build/dr_record doc/records/dynamic_range.md

# the servo's release error against tone level from the model (design review R6)
release-record: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_70c --samples 0 \
	    --out build/release_record -j 3
	$(PYTHON) python/shoal_model.py release-record build/release_record doc/records/release_error.md

clean:
	$(MAKE) -C rtl clean
	$(MAKE) -C layout clean
	$(MAKE) -C model clean
	rm -rf build/signoff
