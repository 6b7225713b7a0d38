# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off of driftcancel
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

TIES    := $(BUILD)/ties/code0.spice $(BUILD)/ties/code24.spice \
           $(BUILD)/ties/proof_code18.spice $(BUILD)/ties/proof_code7.spice

.PHONY: all rtl logic-check test typical signoff signoff-opamp signoff-pga ci gmid clean

all: rtl

# sequencer for the co-simulation, tie-cell stand-ins for static benches
rtl: $(BUILD)/rtl/dc_seq_cosim.vvp $(TIES)

$(BUILD)/rtl/dc_seq_cosim.vvp: rtl/dc_seq.sv rtl/dc_seq_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s dc_seq_cosim -o $@ rtl/dc_seq_cosim.sv rtl/dc_seq.sv

$(BUILD)/ties/code%.spice: tools/seq_ties.py rtl/dc_seq.sv
	$(PYTHON) tools/seq_ties.py --code $* -o $@

$(BUILD)/ties/proof_code18.spice: tools/seq_ties.py rtl/dc_seq.sv
	$(PYTHON) tools/seq_ties.py --code 18 --name dc_seq_ties_a -o $@

$(BUILD)/ties/proof_code7.spice: tools/seq_ties.py rtl/dc_seq.sv
	$(PYTHON) tools/seq_ties.py --code 7 --test 1 --name dc_seq_ties_b -o $@

logic-check:
	iverilog -g2012 -o /dev/null rtl/dc_seq.sv
	yosys -q -p "read_slang rtl/dc_seq.sv; synth -top dc_seq"

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# whole IP at typical, logic acting
typical: rtl
	$(SIGNOFF) sim signoff/driftcancel.toml function --corner tt

# sign-off of both configurations
signoff-opamp:
	$(SIGNOFF) run signoff/pga_opamp.toml

signoff-pga: rtl
	$(SIGNOFF) run signoff/driftcancel.toml

signoff: signoff-opamp signoff-pga

ci: rtl test
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	time $(SIGNOFF) run signoff/pga_opamp.toml
	time $(SIGNOFF) run signoff/driftcancel.toml

# sizing tables, outside CI
gmid:
	$(PYTHON) tools/gmid.py build --out $(BUILD)/gmid

clean:
	rm -rf $(BUILD)
