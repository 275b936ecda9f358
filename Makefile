# ---- Makefile : build, typical-corner run and tests of shoal-sense ------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/shoal_sense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  := tt_1v80_27c
BENCHES := ac noise thd psrr loop pd wake wake_trough range_10u range_40u psrr_range noise_range wake_por rect_26m \
           rect_26m_hi rect_2m rect_2m_hi model seq_bench seq_reset seq_flow
JOBS    ?= 4
SAMPLES ?= 10
RECT_ATTEMPTS := tail_20p tail_10k_20p cascode_vdd_well

.PHONY: all build typical test nodeset r1-attempts rect-attempts crossed-corners mismatch-wake \
        dr-record release-record clean $(addprefix rect-attempt-,$(RECT_ATTEMPTS))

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

# three attempts at the 26 MHz rectification row at ss, each changed block simulated from its
# schematic; make -j3 runs them side by side
rect-attempts: $(addprefix rect-attempt-,$(RECT_ATTEMPTS))

rect-attempt-tail_20p: build
	$(PYTHON) scripts/rect_attempt.py tail_20p "twice the tail filter's capacitance, 5 kOhm and 20 pF" sense_amp \
	    "XCT   VTF   VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16"

rect-attempt-tail_10k_20p: build
	$(PYTHON) scripts/rect_attempt.py tail_10k_20p "the tail filter at 10 kOhm and 20 pF" sense_amp \
	    "XRT   VDD   VTF   VSS         sky130_fd_pr__res_high_po_0p35 l=10 m=1" \
	    "XCT   VTF   VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16"

rect-attempt-cascode_vdd_well: build
	$(PYTHON) scripts/rect_attempt.py cascode_vdd_well "the cascode and its replica back on the VDD well, without NC's well capacitance" \
	    mic_source --benches rect_26m,rect_2m,psrr_range \
	    "XMC   MIC VPC NC  VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=166.4 ps=186.6" \
	    "XMRC  IPR VPC RS  VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38"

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
