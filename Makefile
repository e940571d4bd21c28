# Swavelo build and check targets
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
PYTHON ?= python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Six benches at a time, since the loop, model, agree and vco benches run two or three simulations each
SIGNOFF_JOBS ?= 6
LOOP_RUN := build/signoff/swavelo.sim.loop/spec/loop/tt

.PHONY: all venv test layout layout_plot lock tuning crossings logic_synth logic_netlist macro flow phase_noise release_sweep params modes model_example check clean

all: check

# PYTHON ENVIRONMENT
$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/stamp

# TESTS
test: $(VENV)/stamp
	$(PY) -m pytest -q tests

# DRAWN PRESCALER
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/scl_div2.gds

build/layout/scl_div2.gds: layout/scl_div2.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/scl_div2.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	test -s $@

layout_plot: build/layout/scl_div2.gds
	$(PYTHON_EXE) doc/plots/plot_layout.py build/layout/scl_div2.gds doc/plots/scl_div2_layout.png

# WHOLE-TRANSISTOR LOCK RUNS AT TYPICAL
# Outside CI, which takes the settling runs with the phase-domain tank and divider.
lock: $(VENV)/stamp
	SWAVELO_WHOLE_LOCK=1 signoff sim signoff/swavelo.toml loop --corner tt
	$(PY) doc/plots/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png

# TUNING CURVES AT TYPICAL
# Thirteen points a band, 0.1 V apart, so that the plot shows Kvco along the control range
tuning: $(VENV)/stamp
	SWAVELO_TUNING_SWEEP=1 signoff sim signoff/swavelo.toml vco --corner tt --out build/tuning
	$(PY) doc/plots/plot_tuning.py build/tuning/spec/vco/tt/tuning.csv doc/plots/tuning_curves.png tt \
	  "make tuning, vco bench"

# LOGIC SYNTHESIS
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
logic_synth:
	mkdir -p build/logic_synth
	TMPDIR=/tmp yosys -q -l build/logic_synth/yosys.log -p "read_liberty -lib $(HD_LIB); \
	  read_slang rtl/*.sv; synth -top swavelo_logic; select -assert-none t:\$$_DLATCH*; \
	  dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB); opt_clean; check -assert; \
	  tee -o build/logic_synth/stat.txt stat -liberty $(HD_LIB)"
	grep -E "cells$$|Chip area" build/logic_synth/stat.txt

# GATE NETLIST FOR THE MACRO
# Stands in for the flow's netlist until that lands (make macro LOGIC_NETLIST=build/macro/swavelo_logic.v).
logic_netlist:
	mkdir -p build/macro
	TMPDIR=/tmp yosys -q -l build/macro/yosys.log -p "read_liberty -lib $(HD_LIB); \
	  read_slang rtl/*.sv; synth -top swavelo_logic; select -assert-none t:\$$_DLATCH*; \
	  dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; check -assert; write_verilog -noattr -noexpr build/macro/swavelo_logic.v"

# WHOLE MACRO NETLIST
LOGIC_NETLIST ?= build/flow/swavelo_logic.v
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice
HD_CELLS := $(HD_SPICE)/sky130_fd_sc_hd.spice $(wildcard $(HD_SPICE)/sky130_ef_sc_hd__*.spice)
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
macro: $(VENV)/stamp
	@test -s $(LOGIC_NETLIST) || { echo "macro: no gate netlist at $(LOGIC_NETLIST)"; exit 1; }
	$(PY) flow/netlist_spice.py $(LOGIC_NETLIST) build/macro/swavelo_logic.spice $(addprefix --cells ,$(HD_CELLS))
	$(PY) flow/macro_check.py build/macro/swavelo_logic.spice --cells $(HD_SPICE)/sky130_fd_sc_hd.spice \
	  --models $(KIT_MODELS) --out build/macro

# STOCK OPENROAD FLOW OF THE LOGIC
# Leaves the routed logic in build/flow and its gate netlist, with power pins, in FLOW_NETLIST.
FLOW_NETLIST := build/flow/swavelo_logic.v
flow:
	flow/run.sh build/flow
	test -s $(FLOW_NETLIST)

# PHASE NOISE BY SOURCE AT TYPICAL
phase_noise: $(VENV)/stamp
	signoff sim signoff/swavelo.toml model --corner tt --out build/noise_tt
	$(PY) doc/plots/plot_phase_noise.py build/noise_tt/spec/model/tt/noise/phase_noise_estimate.csv doc/plots/phase_noise.png \
	  "Output phase noise by source at tt, an estimate from simulated device noise on the schematic (model bench, build/noise_tt)"

# RELEASE-PHASE SWEEP OF THE MODEL AT THE SLOW CORNER
# Outside CI; doc/notes/model_analysis.md records the result.
# The sweep prints none of the model bench's rows, so it runs as a bench of its own.
release_sweep: $(VENV)/stamp
	mkdir -p build/sweep
	printf 'include = ["signoff/swavelo.toml"]\n\n[[bench]]\nname = "release_sweep"\ncommand = "python3 benches/model.py"\ncell = ["refbuf", "pfd", "cp", "cp_bias", "opamp", "coil", "vco_core", "varactor", "cap_bank", "scl_div2", "tspc_div2", "outbuf", "bias"]\nminutes = 60\n' > build/sweep/release.toml
	SWAVELO_MODEL_SWEEP=release signoff sim build/sweep/release.toml release_sweep --corner ss_hot --out build/sweep/release_phase

# MODEL PARAMETERS FOR THE LOGIC BENCH
# Regenerates the committed model/params/CORNER.json from block measurements at each corner.
params: $(VENV)/stamp
	mkdir -p build/params
	printf 'include = ["signoff/swavelo.toml"]\n\n[[bench]]\nname = "model_params"\ncommand = "python3 benches/block_figures.py"\ncell = ["refbuf", "pfd", "cp", "cp_bias", "opamp", "coil", "vco_core", "varactor", "cap_bank", "scl_div2", "tspc_div2", "outbuf", "bias"]\nminutes = 60\n' > build/params/params.toml
	for corner in tt ss_hot ff_cold; do \
	  signoff sim build/params/params.toml model_params --corner $$corner --out build/params/$$corner && \
	  cp build/params/$$corner/spec/model_params/$$corner/params.json model/params/$$corner.json || exit 1; \
	done

# MODES IN THE MODEL AT TYPICAL
# Outside CI; doc/notes/modes.md records the result.
modes: $(VENV)/stamp
	$(PY) model/modes.py --dir build/modes/tt

# PACKAGED MODEL EXAMPLE
# Compiles and runs model/package/ as the chip team receives it, with no Python and no benches/.
# The Icarus image is named relative to the run folder, because d_cosim lowers the case of its path.
EXAMPLE_RUN := build/model_example
model_example:
	rm -rf $(EXAMPLE_RUN) && mkdir -p $(EXAMPLE_RUN)
	for source in vco filter reference; do \
	  openvaf model/$$source.va -o $(EXAMPLE_RUN)/$$source.osdi > $(EXAMPLE_RUN)/openvaf_$$source.log 2>&1 || exit 1; \
	done
	iverilog -g2012 -o $(EXAMPLE_RUN)/swavelo_logic_cosim model/swavelo_logic_cosim.sv rtl/*.sv
	@cd $(EXAMPLE_RUN) && pids=""; \
	for deck in $(CURDIR)/model/package/example_*.sp; do \
	  ngspice -b $$deck > $$(basename $$deck .sp).log 2> $$(basename $$deck .sp).err & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for deck in $(CURDIR)/model/package/example_*.sp; do \
	  name=$$(basename $$deck .sp); reference=$$(echo $$name | sed 's/example_//; s/_/./'); \
	  lock=$$(awk '$$1 == "lock_time" && $$3 ~ /^[0-9.eE+-]+$$/ {printf "%.3f", $$3 * 1e6; exit}' $$name.log); \
	  if [ -n "$$lock" ]; then echo "lock from reset at $$reference MHz = $$lock us"; \
	  else echo "lock from reset at $$reference MHz: no figure, see $(EXAMPLE_RUN)/$$name.log"; status=1; fi; \
	done; \
	times > cpu.txt; echo "cpu of the runs (user, system) = $$(tail -1 cpu.txt)"; \
	exit $$status

# BLOCK BENCHES AT THE CROSSINGS
# Outside CI; doc/notes/corners.md records the results.
CROSSINGS := ss_cold ff_hot_low ff_passives_high ss_passives_low
CROSSING_BENCHES := refbuf_bench pfd_bench cp_bench cp_bias_bench opamp_bench loop_filter_bench \
	coil_bench vco_core_bench varactor_bench cap_bank_bench scl_div2_bench tspc_div2_bench outbuf_bench bias_bench div
crossings:
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench/$$corner || status=1; \
	done; done; exit $$status

# FULL CHECK
check: test layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
