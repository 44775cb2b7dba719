# ---------------------------------------------------------------------------
# Makefile          build, simulate and check pyrsense
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pyrsense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP     := build/rtl/pyrsense_cal.vvp
SEED    ?= 7

.PHONY: all rtl typ cal check clean

all: rtl

# logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/pyrsense_cal.sv rtl/pyrsense_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s pyrsense_cal_cosim -o $@ rtl/pyrsense_cal_cosim.sv rtl/pyrsense_cal.sv

# power-up, calibration, shunt ramp and load step at typical
typ: $(VVP)
	$(SIGNOFF) sim $(CONFIG) typ --corner typ --samples 0 -j 1 --out build/make/typ
	$(PYTHON) doc/figures/plot_out.py build/make/typ build/make/typ_out.png

# calibration on the mismatch draw of SEED
cal: $(VVP)
	$(SIGNOFF) sim $(CONFIG) cal --corner typ --samples 2 --seed $(SEED) -j 2 --out build/make/cal

# tests, then sign-off on every configuration
check: $(VVP)
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

clean:
	rm -rf build
