# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off of driftcancel
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

TIES    := $(BUILD)/ties/code0.spice $(BUILD)/ties/code24.spice \
           $(BUILD)/ties/proof_code18.spice $(BUILD)/ties/proof_code7.spice

.PHONY: all rtl model logic logic-check flow test typical signoff signoff-opamp signoff-pga ci gmid clean layout layout-png \
        crossings testmode-mismatch model-records datasheet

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

# behavioural model for the long spectra and settling runs
model: $(BUILD)/model/driftcancel.osdi

$(BUILD)/model/driftcancel.osdi: model/driftcancel.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

# sequencer testbench and reset test
logic:
	$(PYTHON) benches/logic.py $(BUILD)/logic

# sequencer through the stock OpenROAD flow
flow:
	$(PYTHON) benches/flow.py

# drawn op-amp and its picture
layout:
	$(PYTHON) layout/pga_opamp.py --out $(BUILD)/gds/pga_opamp.gds

layout-png: layout
	$(PYTHON) layout/layout_png.py $(BUILD)/gds/pga_opamp.gds pga_opamp doc/pga_opamp_layout.png

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# whole IP at typical, logic acting
typical: rtl layout
	$(SIGNOFF) sim signoff/driftcancel.toml function --corner tt

# sign-off of both configurations
signoff-opamp: layout
	$(SIGNOFF) run signoff/pga_opamp.toml

signoff-pga: rtl layout
	$(SIGNOFF) run signoff/driftcancel.toml

signoff: signoff-opamp signoff-pga

ci: rtl layout test
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	time $(SIGNOFF) run signoff/pga_opamp.toml
	time $(SIGNOFF) run signoff/driftcancel.toml

# records outside CI: corner crossings and the test-mode mismatch run
RECORDS        := $(BUILD)/records
CROSS_BENCHES  := opamp_ol opamp_loop ladder_blk filter_blk gm_blk bias_blk hold_stage \
                  ac dcoc stability startup settle hd3 latch
CROSS_CORNERS  := slow_cold,fast_hot_low,slow_hot_low,ss_bcs_cold,ff_wcs_hot
SKEW_BENCHES   := opamp_loop bias_blk latch stability startup
SKEW_CORNERS   := sf,fs
MISMATCH_CORNERS := tt,slow_cold

# a run's exit status and output are kept, so a miss is recorded, not lost;
# the third argument names another configuration
define record_run
mkdir -p $(RECORDS)
$(SIGNOFF) sim $(or $(3),records/crossings.toml) $(2) --out $(RECORDS)/$(1) > $(RECORDS)/$(1).log 2>&1; \
echo $$? > $(RECORDS)/$(1).status; cat $(RECORDS)/$(1).log
endef

run_arg = $(RECORDS)/$(1):$$(cat $(RECORDS)/$(1).status):$(RECORDS)/$(1).log

crossings: rtl layout
	$(call record_run,crossings,$(CROSS_BENCHES) --corner $(CROSS_CORNERS))
	$(call record_run,skewed,$(SKEW_BENCHES) --corner $(SKEW_CORNERS))
	$(PYTHON) tools/record_doc.py --config records/crossings.toml --title "Corner crossings" \
	    --command "make crossings" --out doc/crossings.md \
	    --intro "The op-amp is its extracted layout in every run. Each block's shortest bench and the whole-PGA benches that a block miss would move, at the crossings of process, supply, temperature and passives that the specification's ranges allow, and at the skewed sf and fs corners for the common-mode loops and start-up." \
	    $(call run_arg,crossings) $(call run_arg,skewed)
	@test "$$(cat $(RECORDS)/crossings.status)$$(cat $(RECORDS)/skewed.status)" = 00 \
	    || { echo "crossings: rows missed, see doc/crossings.md"; exit 1; }

testmode-mismatch: rtl layout
	$(call record_run,testmode_mismatch,testmode --corner $(MISMATCH_CORNERS) --samples 10)
	$(PYTHON) tools/record_doc.py --config records/crossings.toml --title "Test-mode mismatch run" \
	    --command "make testmode-mismatch" --out doc/testmode_mismatch.md \
	    --intro "The testmode bench over 10 fixed-seed mismatch samples at tt and slow_cold: settle at code 24, freeze, walk the codes down with two DC levels each, and compare each code's DC gain with its 1 MHz gain." \
	    $(call run_arg,testmode_mismatch)
	@test "$$(cat $(RECORDS)/testmode_mismatch.status)" = 0 \
	    || { echo "testmode-mismatch: rows missed, see doc/testmode_mismatch.md"; exit 1; }

# records on the model: parameters from the model bench at three corners
MODEL_CORNERS := tt slow_cold fast_hot
comma := ,
empty :=
space := $(empty) $(empty)

MODEL_FAULT   := gm_degeneration_long
FAULT_COPY    := $(RECORDS)/fault_copy

model-records: rtl layout model
	$(call record_run,model_params,model hd3 --corner $(subst $(space),$(comma),$(MODEL_CORNERS)),signoff/driftcancel.toml)
	@test "$$(cat $(RECORDS)/model_params.status)" = 0 || { echo "model or hd3 bench failed"; exit 1; }
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)/build
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cp -r $(BUILD)/gds $(BUILD)/rtl $(BUILD)/ties $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/$(MODEL_FAULT).patch
	cd $(FAULT_COPY) && $(SIGNOFF) sim signoff/driftcancel.toml model --corner tt \
	    --out $(abspath $(RECORDS))/model_fault > $(abspath $(RECORDS))/model_fault.log 2>&1; \
	    echo $$? > $(abspath $(RECORDS))/model_fault.status
	@test -s $(RECORDS)/model_fault/spec/model/tt/command.log || { echo "faulted model bench gave no log"; exit 1; }
	$(PYTHON) tools/model_records.py --osdi $(BUILD)/model/driftcancel.osdi \
	    $(foreach c,$(MODEL_CORNERS),--params $(c)=$(RECORDS)/model_params/spec/model/$(c)/model_parameters.txt) \
	    --hd3 $(RECORDS)/model_params/spec/values.csv \
	    --fault $(MODEL_FAULT) $(RECORDS)/model_params/spec/model/tt/command.log \
	    $(RECORDS)/model_fault/spec/model/tt/command.log \
	    --out $(RECORDS)/model --doc doc/model_records.md --command "make model-records"

# datasheet curves: gain and settling on transistors at tt, spectrum and high-pass on the model
datasheet: model-records layout-png
	$(call record_run,datasheet,curves settle --corner tt)
	@test "$$(cat $(RECORDS)/datasheet.status)" = 0 || { echo "datasheet runs failed"; exit 1; }
	$(PYTHON) tools/datasheet_plots.py --curves $(RECORDS)/datasheet/spec/curves/tt \
	    --settle $(RECORDS)/datasheet/spec/settle/tt/positive --model $(RECORDS)/model/tt \
	    --command "make datasheet" --out doc

# sizing tables, outside CI
gmid:
	$(PYTHON) tools/gmid.py build --out $(BUILD)/gmid

clean:
	rm -rf $(BUILD)
