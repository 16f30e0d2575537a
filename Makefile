# ------------------------------------------------------------------------------------------
# Makefile  build, run and test the Gatquill modulator
# ------------------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gatquill.toml
SIM     := $(SIGNOFF) sim $(CONFIG)
CORNER  ?= tt

BENCHES := ota1_ac ota2_ac settle noise mod_dc comp_offset comp_speed qsum_weight phase1_timing \
           switch_ron sampler_thd clkgen_timing bias_start

.PHONY: all rtl tables run test pytest signoff $(BENCHES) clean

all: rtl

# ---- Logic for the benches ---------------------------------------------------------------
rtl: build/rtl/dwa_cosim.vvp

build/rtl/dwa_cosim.vvp: rtl/dwa_cosim.sv rtl/dwa.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ---- Sizing tables from the kit ----------------------------------------------------------
tables:
	$(PYTHON) tools/gmid.py build
	$(PYTHON) tools/delay.py build

# ---- The modulator at typical, with its plot ---------------------------------------------
run: rtl
	$(SIM) mod_dc --corner tt
	$(PYTHON) tools/plot_mod_dc.py build/signoff/gatquill.sim.mod_dc/spec/mod_dc/tt docs/mod_dc_tt.png

# ---- What CI runs ------------------------------------------------------------------------
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# ---- One bench at one corner: make BENCH [CORNER=ss_cold] ----------------------------------
$(BENCHES): rtl
	$(SIM) $@ --corner $(CORNER)

clean:
	rm -rf build
