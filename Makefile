# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off of driftcancel
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

.PHONY: all rtl test typical signoff signoff-opamp signoff-pga ci gmid clean

all: rtl

# sequencer for the co-simulation
rtl: $(BUILD)/rtl/dc_seq_cosim.vvp

$(BUILD)/rtl/dc_seq_cosim.vvp: rtl/dc_seq.sv rtl/dc_seq_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/dc_seq_cosim.sv rtl/dc_seq.sv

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
	$(SIGNOFF) run signoff/pga_opamp.toml
	$(SIGNOFF) run signoff/driftcancel.toml

# sizing tables, outside CI
gmid:
	$(PYTHON) tools/gmid.py build --out $(BUILD)/gmid

clean:
	rm -rf $(BUILD)
