# ------------------------------------------------------------------------------------------
# Makefile  build, run and test the Gatquill modulator
# ------------------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gatquill.toml
SIM     := $(SIGNOFF) sim $(CONFIG)
CORNER  ?= tt

BENCHES := ota1_ac ota2_ac settle noise mod_dc overload integ1_transfer integ1_offset \
           comp_offset comp_speed quant_thresh qsum_weight phase1_timing switch_ron sampler_thd \
           clkgen_timing bias_start dwa_bench dwa_flow

# Runs too long for CI, with their own configuration outside signoff/
SWEEPS    := benches/sweeps.toml
CROSSINGS := x_ss_lowrc_cold x_ff_highrc_hot_lowv x_ff_lowrc_hot_lowv x_ff_highrc_hot
SHORTEST  := bias_start clkgen_timing switch_ron ota1_ac ota2_ac settle noise comp_speed quant_thresh phase1_timing \
             qsum_weight

.PHONY: all rtl layout tables run tone mod_tone model_sndr model_sndr_integ1 crossings test pytest signoff signoff-gatquill signoff-integ1 $(BENCHES) clean

all: rtl

# ---- Logic for the benches ---------------------------------------------------------------
rtl: build/rtl/dwa_cosim.vvp

build/rtl/dwa_cosim.vvp: rtl/dwa_cosim.sv rtl/dwa_logic.sv rtl/decision_register.sv rtl/dwa.sv rtl/ovld.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ---- Drawn first integrator --------------------------------------------------------------
layout: build/layout/integ1.gds doc/integ1_layout.png

build/layout/integ1.gds: layout/integ1.py blocks/integ1.sp blocks/ota1.sp blocks/tg.sp
	$(PYTHON) layout/integ1.py --out $@

doc/integ1_layout.png: build/layout/integ1.gds layout/integ1_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/integ1_png.py

# ---- Sizing tables from the kit ----------------------------------------------------------
tables:
	$(PYTHON) tools/gmid.py build
	$(PYTHON) tools/delay.py build

# ---- The modulator at typical, with its plot ---------------------------------------------
run: rtl
	$(SIM) mod_dc --corner tt
	$(PYTHON) tools/plot_mod_dc.py build/signoff/gatquill.sim.mod_dc/spec/mod_dc/tt doc/mod_dc_tt.png

# ---- Outside CI: the tones on transistors and each block's shortest bench at the crossings ----
tone: rtl
	$(SIGNOFF) sim $(SWEEPS) tone --corner tt --out build/sweeps/tone
	$(PYTHON) tools/plot_tone.py build/sweeps/tone/spec/tone/tt doc/tone_tt.png

# the loop model's characterisation on the schematic and on the extracted integ1 (about 7 and 33
# CPU-minutes a corner): make model_sndr CORNER=ff_hot, make model_sndr_integ1 CORNER=tt
model_sndr:
	$(SIGNOFF) sim $(SWEEPS) model_sndr --corner $(CORNER) -j 1 --out build/sweeps/model_sndr.$(CORNER)

model_sndr_integ1: layout
	$(SIGNOFF) sim benches/sweeps_integ1.toml model_sndr --corner $(CORNER) -j 1 --out build/sweeps/model_sndr_integ1.$(CORNER)

# the whole modulator's quantizer input against the loop model, and its decisions (about 50
# CPU-minutes a corner): make mod_tone CORNER=ss_hot
mod_tone: rtl
	$(SIGNOFF) sim $(SWEEPS) mod_tone --corner $(CORNER) -j 1 --out build/sweeps/mod_tone.$(CORNER)

crossings: rtl
	mkdir -p build/sweeps
	for corner in $(CROSSINGS); do for bench in $(SHORTEST); do \
	    $(SIGNOFF) sim $(SWEEPS) $$bench --corner $$corner --out build/sweeps/$$corner.$$bench \
	        | tee build/sweeps/$$corner.$$bench.txt & \
	done; wait; done

# ---- What CI runs ------------------------------------------------------------------------
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the two configurations side by side: the drawn integ1's runs fill the cores that the
# whole design's last long benches leave idle
signoff: rtl layout
	$(MAKE) -j2 signoff-gatquill signoff-integ1

signoff-gatquill:
	$(SIGNOFF) run $(CONFIG)

signoff-integ1:
	$(SIGNOFF) run signoff/integ1.toml

# ---- One bench at one corner: make BENCH [CORNER=ss_cold] ----------------------------------
$(BENCHES): rtl
	$(SIM) $@ --corner $(CORNER)

clean:
	rm -rf build
