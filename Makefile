# kutbeam: build, channel simulation at tt, tests and sign-off
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build

.PHONY: all rtl sim test test-python test-rtl signoff pending clean

all: rtl

# sequencer for ngspice (d_cosim through Icarus)
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s sequencer_cosim rtl/sequencer_cosim.sv rtl/sequencer.sv

sim: all
	signoff sim signoff/kutbeam.toml channel --corner tt

test: all test-python test-rtl signoff pending

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $(BUILD)/rtl/sequencer_tb.vvp -s sequencer_tb tests/rtl/sequencer_tb.sv rtl/sequencer.sv
	$(VVP) -n $(BUILD)/rtl/sequencer_tb.vvp

signoff: all
	signoff run signoff/kutbeam.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
