# kutbeam: build, channel simulation at tt, tests and sign-off
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build

# every configuration in signoff/ but the locked limits it includes
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# crossed corners of sweeps/crossed.toml, run outside CI
CROSSED := sf_cold,ff_cold,ff_hot_1v7,ss_hot_1v7,ss_hot_1v9,fs_hot_1v7,fs_hot_1v9
CROSSED_BENCHES := lna_noise power wake channel codes hd2
CROSSED_SAMPLES ?= 10
JOBS ?= $(shell nproc)

.PHONY: all rtl sim test test-python test-rtl signoff pending crossed wake-long clean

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

# Each run's CPU time, its ngspice runs included, goes to build/signoff_cpu.txt for .ci/run.
signoff: all
	@rm -f $(BUILD)/signoff_cpu.txt
	@status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -a -o $(BUILD)/signoff_cpu.txt -f "$$config %U %S" signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Every bench once at each crossing, and the pedestal mismatch run there too.
# Figures land in build/crossed/ and build/crossed_pedestal/; doc/crossed_corners.rst records them.
crossed: all
	signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $(JOBS) --samples 0 --out $(BUILD)/crossed
	signoff sim sweeps/crossed.toml pedestal --corner $(CROSSED) -j $(JOBS) --samples $(CROSSED_SAMPLES) --out $(BUILD)/crossed_pedestal
	$(PYTHON) sweeps/figures.py $(BUILD)/crossed $(BUILD)/crossed_pedestal

# The wake record run past five time constants of the gate network at each locked corner.
# doc/design_notes.rst records the result.
wake-long: all
	signoff sim sweeps/wake_long.toml wake_long --corner tt,ss_cold,ff_hot -j 3 --at stop=31u --out $(BUILD)/wake_long
	$(PYTHON) sweeps/figures.py $(BUILD)/wake_long

clean:
	rm -rf $(BUILD)
