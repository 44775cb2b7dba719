# ---------------------------------------------------------------------------
# Makefile          build, simulate and check pyrsense
# ---------------------------------------------------------------------------

PYTHON       ?= python3
SIGNOFF      ?= signoff
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG       := signoff/pyrsense.toml
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP          := build/rtl/pyrsense_cal.vvp
CORE_GDS     := build/layout/core.gds
CORE_NET     := build/layout/core_merged.spice
PACKAGES     := build/packages.stamp
SEED         ?= 7
CORNER       ?= typ
JOBS         ?= 8

# crossings of the specification's ranges, run outside CI
CROSS_CONFIG  := signoff/crossings/crossings.toml
CROSS_CORNERS := ss_low_hot,ff_low_hot,ff_low_cold,tt_passive_bcs,tt_passive_wcs
CROSS_BENCHES := startup loop slew settle swing gain trimstep refok thresholds unpowered cal

.PHONY: all packages rtl gds typ cal cal100 lateref-slow phase-sweep crossings model logic flow layout check clean

all: rtl gds $(CORE_NET)

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------

# Python packages of requirements.txt, installed once
# The benches' post scripts and command benches call python3 from PATH, so
# PYTHON must be that interpreter, or its venv must be active.
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/pyrsense_cal.sv rtl/pyrsense_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s pyrsense_cal_cosim -o $@ rtl/pyrsense_cal_cosim.sv rtl/pyrsense_cal.sv

# drawn core
gds: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/core.py -rd out=$@

# Magic's netlist of the core with parallel fingers joined, which the
# whole-IP benches simulate; its own configuration signs off Magic's as is
$(CORE_NET): $(CORE_GDS) layout/merge.py | $(PACKAGES)
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

# ---------------------------------------------------------------------------
# runs while designing
# ---------------------------------------------------------------------------

# power-up, calibration, shunt ramp and load step, at typical unless CORNER says
typ: $(PACKAGES) $(VVP) $(CORE_NET)
	$(SIGNOFF) sim $(CONFIG) typ --corner $(CORNER) --samples 0 -j 1 --out build/make/typ
	$(PYTHON) doc/figures/plot_out.py build/make/typ build/make/typ_out.png

# calibration on sample 1 of the mismatch draw SEED; signoff names the sample
# and its folder by its ngspice seed, SEED * 10000 + 1
cal: $(VVP) $(CORE_NET)
	mkdir -p build/make
	$(SIGNOFF) sim $(CONFIG) cal --corner typ --samples 2 --seed $(SEED) -j 2 --out build/make/cal > build/make/cal.log
	@echo "seed $(SEED), sample 1, typ"
	@grep -E '^(trim_code|offset_pre_mv|offset_post_mv|done_us) =' build/make/cal/spec/cal/typ_sample_$$(( $(SEED) * 10000 + 1 ))/run.log

# calibration over 100 samples of draw 9, which CI does not use
cal100: $(VVP) $(CORE_NET)
	mkdir -p build/make
	$(SIGNOFF) sim $(CONFIG) cal --corner typ --samples 100 --seed 9 -j $(JOBS) --out build/make/cal100 > build/make/cal100.log; \
	grep -E '^(cal typ mismatch|row offset_after_cal|row offset_before_cal|row cal_done_time)' build/make/cal100.log
	@echo "sample runs stopped in ngspice: $$(grep -l 'Timestep too small' build/make/cal100/spec/cal/typ_sample_*/run.log | wc -l)"
	@grep -l 'Timestep too small' build/make/cal100/spec/cal/typ_sample_*/run.log | xargs -r -n 1 dirname | xargs -r -n 1 basename
	@echo "sample runs with offset_post_mv: $$(cat build/make/cal100/spec/cal/typ_sample_*/run.log | grep -c '^offset_post_mv =')"
	@echo "offset_post_mv lowest and highest:"
	@grep -h '^offset_post_mv =' build/make/cal100/spec/cal/typ_sample_*/run.log | awk '{print $$3}' | sort -g | sed -n '1p;$$p'

# REF rising with a 100 us time constant on the late-reference ramp, outside the
# restriction that the datasheet states
lateref-slow: $(VVP) $(CORE_NET)
	mkdir -p build/make
	$(SIGNOFF) sim $(CONFIG) lateref --corner typ,slow_cold,fast_hot --at cref=100n -j 3 --out build/make/lateref_slow > build/make/lateref_slow.log; \
	grep -E '^(lateref|row)' build/make/lateref_slow.log

# fastramp bench at slow_cold with the first clock edge from 0.5 us to 4 us
PHASES    := 0.5u,1u,1.5u,2u,2.5u,3u,3.5u,4u
SWEEP_DIR ?= build/make/phase_sweep

phase-sweep: $(VVP) $(CORE_NET)
	mkdir -p $(dir $(SWEEP_DIR))
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) fastramp --corner slow_cold --samples 0 --at clock_delay=$(PHASES) -j $(JOBS) --out $(SWEEP_DIR) > $(SWEEP_DIR).log || status=$$?; \
	echo "first clock edge, DONE after VDD reaches 3.0 V (us)"; \
	grep -E '^fastramp slow_cold' $(SWEEP_DIR).log | sed -E 's/^fastramp slow_cold clock_delay=([^:]+):.*done_us=([^,]+).*/\1 \2/'; \
	exit $$status

# each block's shortest bench at the crossings
crossings: $(PACKAGES) $(VVP) $(CORE_NET)
	mkdir -p build/make
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) --out build/make/crossings > build/make/crossings.log; \
	grep -E '^row' build/make/crossings.log

# ---------------------------------------------------------------------------
# model, logic and flow
# ---------------------------------------------------------------------------

# block runs, fit, statistics and settling check at CORNER, then the plots;
# the offset plot takes the transistor samples of make cal100
model: $(PACKAGES) $(CORE_NET)
	mkdir -p build/make
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out build/make/model
	@if [ -d build/make/cal100/spec/cal ]; then \
	    $(PYTHON) doc/figures/plot_model.py build/make/model/spec/model/$(CORNER) build/make build/make/cal100; \
	else \
	    $(PYTHON) doc/figures/plot_model.py build/make/model/spec/model/$(CORNER) build/make; \
	    echo "offset_trim.png not drawn: it needs the samples of make cal100"; \
	fi

# cocotb bench of pyrsense_cal around the model, in Icarus
logic: $(PACKAGES)
	$(PYTHON) -m tb.run

# OpenROAD flow of pyrsense_cal on sg13g2_stdcell, in build/flow
flow:
	sh flow/run.sh

# ---------------------------------------------------------------------------
# layout and sign-off
# ---------------------------------------------------------------------------

# core GDS, own rule counts, then DRC, LVS, extraction and the core's row
layout: $(PACKAGES) $(CORE_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS)
	$(PYTHON) layout/centroids.py $(CORE_GDS)
	$(SIGNOFF) run signoff/core.toml

# tests, rule counts, then sign-off on every configuration
check: $(PACKAGES) $(VVP) $(CORE_GDS) $(CORE_NET)
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py $(CORE_GDS)
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

clean:
	rm -rf build
