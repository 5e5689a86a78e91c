# RTC encoder: testbench, d_cosim image and synthesis

ENCODER_RTL := rtl/rtc_encoder.sv
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: encoder-bench encoder-gate-bench cosim cosim-smoke synth

all: cosim synth

# Self-checking testbench and reset test
encoder-bench:
	$(PYTHON) benches/encoder/run_bench.py

# Encoder with stimulus player for the full-DAC decks
cosim: build/cosim/encoder_player.vvp

build/cosim/encoder_player.vvp: benches/cosim/encoder_player.sv $(ENCODER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

cosim-smoke: build/cosim/encoder_player.vvp build/cosim/cosim_smoke.hex
	cd build/cosim && ngspice -b ../../benches/cosim/smoke.sp

# Smoke words with RTZ_EN set in word 1, a code, and word 4, a test sample.
# Adding 2 to the first of the five hex digits sets bit 17.
build/cosim/cosim_smoke.hex: tests/cases/cosim_smoke.hex
	@mkdir -p $(@D)
	awk '/^[0-9a-fA-F]/ { if (count == 1 || count == 4) $$0 = substr($$0, 1, 1) + 2 substr($$0, 2); count++ } { print }' $< > $@

# Kit cell netlists of the encoder
synth: build/synth/rtc_encoder.spice

build/synth/rtc_encoder.v build/synth/rtc_encoder.json &: synth/rtc_encoder.tcl $(ENCODER_RTL)
	@mkdir -p build/synth
	@echo "synth: mapping rtc_encoder to sg13g2 cells"
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c synth/rtc_encoder.tcl
	@awk '/cells$$/ { print "synth: " $$1 " cells" }' build/synth/rtc_encoder.stat

build/synth/rtc_encoder.spice: build/synth/rtc_encoder.json synth/netlist_spice.py
	$(PYTHON) synth/netlist_spice.py $< $(STDCELL_DIR)/spice/sg13g2_stdcell.spice $(STDCELL_LIB) $@

# Same testbench on the mapped netlist, with cell functions from the Liberty file
encoder-gate-bench: build/synth/rtc_encoder.v
	@mkdir -p build/encoder/gate
	TMPDIR=/tmp yosys -q -p "read_liberty -ignore_miss_func $(STDCELL_LIB); read_verilog $<; \
		hierarchy -top rtc_encoder; flatten; opt_clean; write_verilog -noattr build/encoder/gate/rtc_encoder_gate.v"
	$(PYTHON) benches/encoder/run_bench.py --netlist build/encoder/gate/rtc_encoder_gate.v
