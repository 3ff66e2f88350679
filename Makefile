# TURA: one lane of a 25 Gb/s NRZ transmitter in ASAP7

CORNER ?= tt
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/tura.toml
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1;next} /^\[/{c=0} c && /^name/{gsub(/"/,"",$$3); print $$3}' signoff/tura.limits.toml)
COSIM := build/cosim/tura_lane_cosim.so

export TMPDIR := /tmp

.PHONY: all lane params test unit rtl-test cosim venv channel signoff blocks check-corner \
        zcal bist wake wires2x datasheet clean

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

test: unit rtl-test

# The lane on transistors at one corner
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make lane: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

lane: check-corner venv cosim
	signoff sim $(CONFIG) lane --corner $(CORNER) > build/lane-$(CORNER).out
	@echo "Lane at $(CORNER), transistors (log: build/signoff/tura.sim.lane/spec/lane/$(CORNER)/command.log)"
	@grep -E '^(bits_simulated|bits|errors|eye_height_mv|eye_width_ui|energy_pj|cpu_s) =' \
	  build/signoff/tura.sim.lane/spec/lane/$(CORNER)/command.log

# Model bench at one corner; its parameter folder is kept in build/params/CORNER
params: check-corner venv
	signoff sim $(CONFIG) model --corner $(CORNER) > build/model-$(CORNER).out
	rm -rf build/params/$(CORNER)
	mkdir -p build/params
	cp -r build/signoff/tura.sim.model/spec/model/$(CORNER)/params build/params/$(CORNER)
	@grep -E '^(zpu_code|zpd_code|preset_pre_cells|preset_post_cells|zout_ohm|trim_spare_codes|trim_step_pct|timing_margin_ps|wake_ns|bringup_ns|cpu_s) =' \
	  build/signoff/tura.sim.model/spec/model/$(CORNER)/command.log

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
