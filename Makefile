# TURA: one lane of a 25 Gb/s NRZ transmitter in ASAP7

CORNER ?= tt
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/tura.toml
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1;next} /^\[/{c=0} c && /^name/{gsub(/"/,"",$$3); print $$3}' signoff/tura.limits.toml)
COSIM := build/cosim/tura_lane_cosim.so
RTL := rtl/tura_pkg.sv rtl/tura_prbs_gen.sv rtl/tura_prbs_check.sv rtl/tura_ser32to16.sv \
       rtl/tura_clock_check.sv rtl/tura_zcal.sv rtl/tura_regs.sv rtl/tura_sequencer.sv \
       rtl/tura_digital.sv

export TMPDIR := /tmp

.PHONY: all lane test unit rtl-test reset-test logic cosim venv channel signoff blocks \
        check-corner zcal bist wake wires2x datasheet clean

all: test

# Python environment
$(VENV)/.stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

# Verilator model of the logic for ngspice
$(COSIM): rtl/*.sv tools/build_cosim.sh
	bash tools/build_cosim.sh build/cosim

cosim: $(COSIM)

# Unit tests
unit: venv cosim
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh build/rtl-test

# No output of tura_digital may be unknown after reset (Icarus)
reset-test:
	mkdir -p build/reset-test
	iverilog -g2012 -o build/reset-test/reset_test.vvp -s tura_reset_test $(RTL) benches/logic/reset_test.sv
	vvp -n build/reset-test/reset_test.vvp > build/reset-test/reset_test.log
	@cat build/reset-test/reset_test.log
	@grep -q '^unknown_outputs = 0$$' build/reset-test/reset_test.log

test: unit rtl-test reset-test

# Logic bench: sequencer, SAR and checker around the calibration models, and the reset test
logic:
	signoff sim $(CONFIG) logic

# The lane on transistors at one corner
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make lane: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

lane: check-corner venv cosim
	signoff sim $(CONFIG) lane --corner $(CORNER) > build/lane-$(CORNER).out
	@echo "Lane at $(CORNER), transistors (log: build/signoff/tura.sim.lane/spec/lane/$(CORNER)/command.log)"
	@grep -E '^(bits_simulated|bits|errors|eye_height_mv|eye_width_ui|energy_pj|cpu_s) =' \
	  build/signoff/tura.sim.lane/spec/lane/$(CORNER)/command.log

# Block benches at one corner (BENCH=blk_mux, for example)
blocks: check-corner venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Channel netlist and loss plot, generated
channel: venv
	PYTHONPATH=tools $(PYTHON) -m tura.channel --output spice/channel.sp --plot doc/img/channel_loss.png

# Whole sign-off
signoff: venv cosim
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Parts of the specification not built yet
zcal bist wake wires2x datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 2

clean:
	rm -rf build
