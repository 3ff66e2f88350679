# TURA: one lane of a 25 Gb/s NRZ transmitter in ASAP7

CORNER ?= tt
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/tura.toml
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1;next} /^\[/{c=0} c && /^name/{gsub(/"/,"",$$3); print $$3}' signoff/tura.limits.toml)
COSIM := build/cosim/tura_lane_cosim.so
ZCAL_COSIM := build/cosim/tura_zcal_cosim.so
PHASECAL_COSIM := build/cosim/tura_phasecal_cosim.so
RTL := rtl/tura_pkg.sv rtl/tura_prbs_gen.sv rtl/tura_prbs_check.sv rtl/tura_ser32to16.sv \
       rtl/tura_clock_check.sv rtl/tura_zcal.sv rtl/tura_phasecal.sv rtl/tura_regs.sv \
       rtl/tura_sequencer.sv rtl/tura_digital.sv

export TMPDIR := /tmp

.PHONY: all lane params test unit rtl-test reset-test logic cosim venv channel signoff blocks \
        model bist wake zcal phasecal phasecal-sweep wires2x record datasheet crossed flow constraints \
        driver presets phase-eye clean

all: test

# Python environment
$(VENV)/.stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

# Verilator models of the logic for ngspice: the lane's data path and the two calibrations
$(COSIM) $(ZCAL_COSIM) $(PHASECAL_COSIM) &: rtl/*.sv rtl/*.svh tools/build_cosim.sh
	bash tools/build_cosim.sh build/cosim

cosim: $(COSIM) $(ZCAL_COSIM) $(PHASECAL_COSIM)

# Real-number model of the lane around the logic, one binary for every corner
# (LOGIC_ROOT=DIR takes rtl/ and the calibration models from another tree)
LOGIC_ROOT ?= .
MODEL_BIN := build/model/tb_tura_model
MODEL_SOURCES := $(LOGIC_ROOT)/rtl/tura_pkg.sv \
                 $(filter-out %/tura_pkg.sv %_cosim.sv,$(wildcard $(LOGIC_ROOT)/rtl/*.sv)) \
                 $(LOGIC_ROOT)/model/tura_model_params_pkg.sv \
                 $(LOGIC_ROOT)/model/tura_model_replica.sv $(LOGIC_ROOT)/model/tura_model_comparator.sv \
                 $(LOGIC_ROOT)/model/tura_model_monitor.sv $(LOGIC_ROOT)/model/tura_model_phases.sv \
                 $(LOGIC_ROOT)/model/tura_model_phase_detector.sv \
                 model/tura_model_pkg.sv model/tura_model_latch_tree.sv model/tura_model_mux.sv \
                 model/tura_model_driver.sv model/tura_model_channel.sv model/tura_model_receiver.sv \
                 model/tura_model_lane.sv model/tura_model_host.sv model/tb_tura_model.sv

MODEL_INCLUDES := $(LOGIC_ROOT)/rtl/tura_replica_drive.svh model/tura_model_logic.svh

$(MODEL_BIN): $(MODEL_SOURCES) $(MODEL_INCLUDES)
	@mkdir -p build/model
	verilator --binary --timing --assert -O2 -Wno-fatal -Wno-WIDTH --timescale 1ps/1fs \
	  -I$(LOGIC_ROOT)/rtl -Imodel \
	  --top-module tb_tura_model --Mdir build/model/obj -o tb_tura_model $(MODEL_SOURCES) \
	  > build/model/build.log 2>&1 || { tail -40 build/model/build.log >&2; exit 1; }
	cp build/model/obj/tb_tura_model $@

model: $(MODEL_BIN)

# bist and wake run on the model bench's tt folder (make params); MODEL_PARAMS=tests/cases/model_tt
# runs them on the synthetic folder instead
MODEL_TT := build/params/tt
MODEL_PARAMS ?= $(MODEL_TT)

$(MODEL_TT)/params.txt:
	$(MAKE) params CORNER=tt

# Sequencer and checker around the model, with a calibration that cannot converge
bist: $(MODEL_BIN) $(MODEL_PARAMS)/params.txt
	$(MODEL_BIN) +params=$(MODEL_PARAMS) +mode=bist +verilator+quiet

# Idle to the first error-free word, codes kept
wake: $(MODEL_BIN) $(MODEL_PARAMS)/params.txt
	$(MODEL_BIN) +params=$(MODEL_PARAMS) +mode=wake +verilator+quiet > build/model/wake.out
	@grep -E '^(bringup_ns|wake_ns|failures) =' build/model/wake.out

# Unit tests
unit: venv cosim
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh build/rtl-test

# No output of tura_digital may be unknown after reset (Icarus)
reset-test:
	mkdir -p build/reset-test
	iverilog -g2012 -Irtl -o build/reset-test/reset_test.vvp -s tura_reset_test $(RTL) \
	  benches/logic/reset_test.sv
	vvp -n build/reset-test/reset_test.vvp > build/reset-test/reset_test.log
	@cat build/reset-test/reset_test.log
	@grep -q '^unknown_outputs = 0$$' build/reset-test/reset_test.log

test: unit rtl-test reset-test

# Logic bench: sequencer, SAR and checker around the calibration models, and the reset test
logic:
	signoff sim $(CONFIG) logic

# Logic through the kit's stock OpenROAD flow, timed at its slow and fast corners
flow:
	signoff sim $(CONFIG) flow

# The SDC on the synthesised logic: every endpoint constrained
constraints:
	signoff sim $(CONFIG) constraints

# CORNER must name a corner of the limits. Each target checks it through check-corner-TARGET, so that
# the error names the target that was asked for.
check-corner-%:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make $*: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# The lane on transistors at one corner, with the bench phases at E1 (PHASES=ideal for ideal phases)
# on the phase codes that the logic found (PHASE_CODES=mid for mid code, the fallback of a failed
# phase calibration)
PHASES ?= e1
PHASE_CODES ?= found

lane: check-corner-lane venv cosim $(MODEL_BIN)
	TURA_LANE_PHASES=$(PHASES) TURA_LANE_PHASE_CODES=$(PHASE_CODES) signoff sim $(CONFIG) lane --corner $(CORNER) > build/lane-$(CORNER).out
	@echo "Lane at $(CORNER), transistors (log: build/signoff/tura.sim.lane/spec/lane/$(CORNER)/command.log)"
	@grep -E '^(phase_d_i_ps|phase_d_q_ps|phase_q_ps|duty_i_code|duty_q_code|skew_q_code|bits_simulated|bits|errors|eye_height_mv|eye_width_ui|energy_pj|cpu_s) =' \
	  build/signoff/tura.sim.lane/spec/lane/$(CORNER)/command.log

# Model bench at one corner; its parameter folder is kept in build/params/CORNER
params: check-corner-params venv cosim $(MODEL_BIN)
	signoff sim $(CONFIG) model --corner $(CORNER) > build/model-$(CORNER).out
	rm -rf build/params/$(CORNER)
	mkdir -p build/params
	cp -r build/signoff/tura.sim.model/spec/model/$(CORNER)/params build/params/$(CORNER)
	@grep -E '^(stand-in: .*|zpu_code|zpd_code|preset_pre_cells|preset_post_cells|zout_ohm|trim_spare_codes|trim_step_pct|timing_margin_mid_code_ps|timing_margin_found_codes_ps|timing_margin_ps|duty_i_code|duty_q_code|skew_q_code|phase_cal_failed|phase_slot_error_ps|phase_cases|wake_ns|bringup_ns|cpu_s)( =|$$)' \
	  build/signoff/tura.sim.model/spec/model/$(CORNER)/command.log

# Driver on transistors at one corner, with the codes that the logic finds on the model
driver: check-corner-driver venv cosim $(MODEL_BIN)
	signoff sim $(CONFIG) driver --corner $(CORNER) > build/driver-$(CORNER).out
	@echo "Driver at $(CORNER), transistors (log: build/signoff/tura.sim.driver/spec/driver/$(CORNER)/command.log)"
	@grep -E '^(zpu_code|zpd_code|swing_vppd|deemphasis_max_db|deemphasis_step_db|return_loss_db|cpu_s) =' \
	  build/signoff/tura.sim.driver/spec/driver/$(CORNER)/command.log

# The transistor lane on the trained preset and on its neighbours at one corner, the model's eye beside
# each, and the table doc/presets.md (about 15 CPU-minutes a run at ss). The runs go one after another,
# because signoff sim keeps one folder for each bench and corner. A run that misses a row still goes
# into the table, and the table writer stops on a run that failed.
PRESETS ?= 0,3 1,3 trained
PRESET_RUNS = build/presets/$(CORNER)

presets: check-corner-presets venv cosim $(MODEL_BIN)
	rm -rf $(PRESET_RUNS)
	mkdir -p $(PRESET_RUNS)
	git describe --always --dirty --abbrev=12 > $(PRESET_RUNS)/commit
	@for preset in $(PRESETS); do \
	  if [ $$preset = trained ]; then given=; else given=$$preset; fi; \
	  echo "Lane at $(CORNER) on preset $$preset (pre,post), transistors"; \
	  status=0; TURA_LANE_PRESET=$$given signoff sim $(CONFIG) lane --corner $(CORNER) \
	    > $(PRESET_RUNS)/$$preset.out || status=$$?; \
	  [ $$status -le 1 ] || exit $$status; \
	  cp build/signoff/tura.sim.lane/spec/lane/$(CORNER)/command.log $(PRESET_RUNS)/lane-$$preset.log || exit 1; \
	done
	PYTHONPATH=tools $(PYTHON) -m tura.presets $(PRESETS:%=$(PRESET_RUNS)/lane-%.log) \
	  --corner $(CORNER) --commit $$(cat $(PRESET_RUNS)/commit) --out doc/presets

# Block benches at one corner (BENCH=blk_mux, for example)
blocks: check-corner-blocks venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Channel netlist and loss plot, generated
channel: venv
	PYTHONPATH=tools $(PYTHON) -m tura.channel --output spice/channel.sp --plot doc/img/channel_loss.png

# Whole sign-off
signoff: venv cosim
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Every transistor row again with each corner's wire_c doubled, held to the same limits, and the table
# against a whole run (WIRES1X=path/report.json, with spec/values.csv beside it). Run by hand: it costs
# as much as the whole sign-off. signoff exits 1 whenever a row misses, and the rows of the left-out
# benches always miss here, so only a worse exit stops the step. The table writer then fails on any
# figure that is missing and not pending.
WIRES1X ?= build/signoff/tura/report.json
WIRES2X := build/signoff/tura-wires2x/report.json

wires2x: venv cosim $(MODEL_BIN)
	@test -f $(WIRES1X) || { echo "make wires2x: no $(WIRES1X); run make signoff first or give WIRES1X" >&2; exit 2; }
	PYTHONPATH=tools $(PYTHON) -m tura.wires2x config --source $(CONFIG) --out build/wires2x
	signoff run build/wires2x/tura.toml --only spec; status=$$?; [ $$status -le 1 ] || exit $$status
	PYTHONPATH=tools $(PYTHON) -m tura.wires2x table --source $(CONFIG) --reference $(WIRES1X) \
	  --report $(WIRES2X) --out doc/wires2x

# Calibration on transistors at one corner: eight mismatch seeds, then Zout of the driver cells
# (the table is printed even when a row is missed, and make then fails)
zcal: check-corner-zcal venv cosim
	@status=0; signoff sim $(CONFIG) zcal --corner $(CORNER) > build/zcal-$(CORNER).out || status=$$?; \
	  echo "Calibrated output impedance at $(CORNER), transistors (log: build/signoff/tura.sim.zcal/spec/zcal/$(CORNER)/command.log)"; \
	  grep -E '^( *[0-9]+ |seed |zout_worst_ohm|seeds|cpu_s)' build/signoff/tura.sim.zcal/spec/zcal/$(CORNER)/command.log; \
	  grep -E '^row ' build/zcal-$(CORNER).out; \
	  exit $$status

# Phase calibration on transistors at one corner: E1 with a mismatch seed, then the slot widths
phasecal: check-corner-phasecal venv cosim
	@status=0; signoff sim $(CONFIG) phasecal --corner $(CORNER) > build/phasecal-$(CORNER).out || status=$$?; \
	  echo "Phase calibration at $(CORNER), transistors (log: build/signoff/tura.sim.phasecal/spec/phasecal/$(CORNER)/command.log)"; \
	  grep -E '^(vt_sigma_mv|mismatch_seed|duty_i_code|duty_q_code|skew_q_code|pd_trim_code|phase_cal_failed|phase_cal_timeout|phase_words|slot_[0-3]_ps|slot_error_ps|loop_cpu_s|slot_cpu_s|cpu_s) =' \
	    build/signoff/tura.sim.phasecal/spec/phasecal/$(CORNER)/command.log; \
	  grep -E '^row ' build/phasecal-$(CORNER).out; \
	  exit $$status

# The model bench's phase cases on transistors at one corner, each its own run, and the table
# doc/phasecal_sweep.md; run by hand, about 20 CPU-minutes a case at ss. The sweep prints no
# slot_error_ps of its own, so signoff reports the row as missing and exits 1, and only a worse exit
# stops the step. A case whose run failed goes into the table as such.
PHASECAL_RUNS = build/phasecal-sweep/$(CORNER)

phasecal-sweep: check-corner-phasecal-sweep venv cosim
	rm -rf $(PHASECAL_RUNS)
	mkdir -p $(PHASECAL_RUNS)
	git describe --always --dirty --abbrev=12 > $(PHASECAL_RUNS)/commit
	status=0; TURA_PHASECAL_CASES=sweep signoff sim $(CONFIG) phasecal --corner $(CORNER) \
	  > $(PHASECAL_RUNS)/sweep.out || status=$$?; [ $$status -le 1 ] || exit $$status
	cp build/signoff/tura.sim.phasecal/spec/phasecal/$(CORNER)/command.log $(PHASECAL_RUNS)/sweep.log
	PYTHONPATH=tools $(PYTHON) -m tura.phasecal_sweep $(PHASECAL_RUNS)/sweep.log --corner $(CORNER) \
	  --commit $$(cat $(PHASECAL_RUNS)/commit) --out doc/phasecal_sweep
	@sed -n '/^| Case/,$$p' doc/phasecal_sweep.md

# Summary of a whole sign-off run for the datasheet, with its eyes, margin scan and training plot
# (RECORD_RUN=DIR and RECORD_TREE=DIR take a run made in another tree)
RECORD_RUN ?= build/signoff/tura
RECORD_TREE ?= .

record: venv $(MODEL_BIN)
	PYTHONPATH=tools $(PYTHON) -m tura.record $(RECORD_RUN)/report.json --tree $(RECORD_TREE) \
	  --output doc/runs/signoff.json --eyes doc/img/signoff
	PYTHONPATH=tools $(PYTHON) -m tura.plot_training $(RECORD_RUN)/spec --images doc/img/signoff \
	  --output doc/runs/training.json
	$(MAKE) datasheet

# Eye width against bench phase error at ss: the model on mid and calibrated phase codes, from the
# parameters of a whole run, with transistor lane runs as points (PHASE_LANES="LABEL=LOG ...", an
# underscore in a label shows as a space)
PHASE_EYE_CORNER ?= ss
PHASE_LANES ?= E1_calibrated=$(RECORD_RUN)/spec/lane/$(PHASE_EYE_CORNER)/command.log

phase-eye: venv $(MODEL_BIN)
	PYTHONPATH=tools $(PYTHON) -m tura.phase_eye $(RECORD_RUN)/spec/model/$(PHASE_EYE_CORNER)/params \
	  --corner $(PHASE_EYE_CORNER) $(addprefix --lane ,$(PHASE_LANES)) \
	  --image doc/img/phase_eye_$(PHASE_EYE_CORNER).png --output doc/runs/phase_eye.json

# doc/datasheet.md from committed files only
datasheet: venv
	PYTHONPATH=tools $(PYTHON) -m tura.datasheet

# Block benches at the crossed corners, one run at a time, outside CI (logs in build/crossed/).
# The held-device benches run at the leakage corner ff_hot, and at ss_fast_rc (ss, 125 C) for reference.
CROSSED_CONFIG := benches/crossed/crossed.toml
CROSSED_CORNERS := ss_cold ff_hot ss_fast_rc ff_slow_rc
CROSSED_BENCHES := blk_clock_buffer blk_divider blk_serializer blk_retime blk_latch_tree blk_mux \
                   blk_taps blk_driver_leg blk_comparator blk_monitor blk_replica
CROSSED_HELD := blk_serializer_held blk_divider_held blk_divider_held_c1 blk_monitor_held
CROSSED_HELD_CORNERS := ff_hot ss_fast_rc

crossed: venv
	@mkdir -p build/crossed
	@status=0; \
	runs="$(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSED_CORNERS),$(b):$(c))) \
	      $(foreach b,$(CROSSED_HELD),$(foreach c,$(CROSSED_HELD_CORNERS),$(b):$(c)))"; \
	for run in $$runs; do \
	  bench=$${run%%:*}; corner=$${run#*:}; log=build/crossed/$$bench-$$corner; \
	  rm -rf $$log.run; \
	  if /usr/bin/time -f '%U %S' -o $$log.time \
	       signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner > $$log.out 2>&1; then \
	    echo "$$bench at $$corner: $$(awk 'END {printf "cpu_s = %.1f", $$1 + $$2}' $$log.time)"; \
	  else \
	    echo "$$bench at $$corner: FAILED, see $$log.out" >&2; status=1; \
	  fi; \
	  folder=build/signoff/crossed.sim.$$bench/spec/$$bench/$$corner; \
	  if [ -d $$folder ]; then cp -r $$folder $$log.run; fi; \
	done; \
	exit $$status

clean:
	rm -rf build
