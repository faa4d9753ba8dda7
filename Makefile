PYTHON ?= python3
JOBS ?= 8

.PHONY: all setup gmid inverter test signoff plots ci clean

all: inverter signoff

# Debian and PyPI packages that the project uses; ngspice, the kit and signoff come with the machine
setup:
	apt-get update -qq
	apt-get install -y -qq make
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy matplotlib pytest
	$(PYTHON) -m pip install --no-cache-dir --quiet gdstk

gmid:
	$(PYTHON) -m docalf.gmid sweep --workers $(JOBS)

inverter: gmid
	$(PYTHON) -m docalf.gmid inverter

test:
	$(PYTHON) -m pytest -q tests

# both configurations in signoff/, whole and side by side; crossings.toml, outside signoff/, serves the
# crossing runs outside CI
.PHONY: signoff-docalf signoff-biquad2
signoff:
	$(MAKE) -j2 -O signoff-docalf signoff-biquad2

signoff-docalf:
	signoff run signoff/docalf.toml -j 8

signoff-biquad2:
	signoff run signoff/biquad2.toml -j 2

# biquad 2 drawn from layers, for the configurations that read its layout
.PHONY: layout extracted
signoff: layout extracted
layout:
	$(PYTHON) layout/biquad2.py --out build/gds/biquad2.gds

# the whole filter simulates biquad 2 from this: Magic's C-only extraction with each device's drawn
# fingers merged into one and couplings under 1 fF moved to vss, since 1,100 single fingers and 900
# couplings slow every .ac about sevenfold
extracted: layout
	signoff extract signoff/biquad2.toml biquad2
	$(PYTHON) layout/merge_fingers.py build/extracted/biquad2.spice --ground vss \
		--out build/extracted_sim/biquad2.spice

# doc/*.png are generated here from the bench folders of a whole run (make signoff) and committed
RUN ?= build/signoff/docalf
LABEL ?= run $(RUN)
plots:
	$(PYTHON) -m docalf.plot $(RUN) --out doc --label "$(LABEL)"
	$(PYTHON) layout/biquad2.py --out build/gds/biquad2.gds --png doc/layout_biquad2.png

# the gm/ID sweep belongs to the main job (make all); CI runs the two sign-off runs side by side
ci: layout extracted
	$(MAKE) -j2 -O signoff-docalf signoff-biquad2
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build tests/cases/*.npz

# GM TUNING LOOP UNDER MISMATCH AND CROSSING CORNERS
# Both run outside CI. doc/mismatch.md and doc/crossings.md record what they printed.
SAMPLES ?= 30
CROSSINGS = ss_cold_low ss_hot_low ff_hot_lowv ff_cold_high
CROSSING_BENCHES = node_conductance tune_loop startup cm_step trim
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/sim/crossings/$(corner).$(bench).log))

.PHONY: tune-mismatch crossings v2i-load mixed-resistors

# ripple with the V2I gate at both ends of its 10% tolerance
v2i-load:
	signoff sim signoff/docalf.toml trim --corner tt --samples 0 --at v2i_ff=225,275 -j 2 --out build/sim/v2i_load

# n+ diffusion against res_high_po at opposite corners. signoff's res corner moves both sheets together and
# --at cannot override the kit's sw_rdn, so design copies with the diffusion lengths scaled stand in.
MIXED_CASES = diffusion_low diffusion_high
MIXED_RUNS = $(foreach case,$(MIXED_CASES),build/sim/mixed/$(case).log)
mixed-resistors:
	$(PYTHON) -m docalf.mixed --out build/mixed $(MIXED_CASES)
	rm -f $(MIXED_RUNS)
	$(MAKE) -k -j 2 $(MIXED_RUNS)
	@grep -h "^trim tt:\|^row" $(MIXED_RUNS)

build/sim/mixed/%.log:
	mkdir -p $(@D)
	-signoff sim build/mixed/$*/docalf.toml trim --corner tt --samples 0 -j 1 --out build/sim/mixed/$* > $@.part 2>&1
	mv $@.part $@

# 0.315 %/mV is gm's slope against vddf at tt in the unit inverter's table (make inverter)
tune-mismatch:
	signoff sim signoff/docalf.toml startup --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/sim/tune_mismatch
	signoff sim signoff/docalf.toml tune_loop --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/sim/tune_mismatch_rail
	signoff sim signoff/docalf.toml tune_loop --corner tt -j 1 --out build/sim/tune_mismatch_nominal
	$(PYTHON) -m docalf.mismatch --startup build/sim/tune_mismatch --rail build/sim/tune_mismatch_rail \
		--nominal build/sim/tune_mismatch_nominal --slope 0.315

# one signoff sim a corner and bench, JOBS of them at once; --samples 0 because the trim bench
# otherwise adds its 10 mismatch samples at every corner. A missed row keeps its log and is listed.
crossings:
	rm -f $(CROSSING_RUNS)
	$(MAKE) -k -j $(JOBS) $(CROSSING_RUNS)
	@grep -h "^[a-z_0-9]* [a-z_0-9]*:\|^row" $(CROSSING_RUNS)

build/sim/crossings/%.log:
	mkdir -p $(@D)
	-signoff sim crossings.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) --samples 0 -j 1 \
		--out build/sim/crossings/$* > $@.part 2>&1
	mv $@.part $@

# TRIM CALIBRATION AND ERROR BUDGET FROM THE FILTER MODEL
# Both run outside CI. doc/calibration.md and doc/error_budget.md are generated here and committed.
MODEL_CORNERS = tt,slow_cold,fast_hot
CALIBRATION_TEMPS = 0,27,55,85
# the trim bench's mismatch samples of a whole sign-off run (make signoff)
MISMATCH_RUN ?= build/signoff/docalf/spec/trim
MISMATCH_LABEL ?= the run in $(MISMATCH_RUN)

.PHONY: calibration budget

calibration:
	signoff sim signoff/docalf.toml model --corner $(MODEL_CORNERS) --samples 0 --at temp=$(CALIBRATION_TEMPS) \
		-j $(JOBS) --out build/sim/calibration
	$(PYTHON) -m docalf.budget calibration build/sim/calibration --temperatures $(CALIBRATION_TEMPS) \
		--out doc/calibration.md

budget:
	signoff sim signoff/docalf.toml model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/sim/budget
	$(PYTHON) -m docalf.budget budget build/sim/budget --mismatch $(MISMATCH_RUN) --mismatch-label "$(MISMATCH_LABEL)" \
		--out doc/error_budget.md

# MOS CAPACITORS ON SIGNAL NODES
# Outside CI. doc/mos_capacitors.md is generated here and committed.
.PHONY: moscaps

moscaps:
	$(PYTHON) -m docalf.moscap --out build/moscap --doc doc/mos_capacitors.md
