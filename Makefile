# OLA Leapfrog build and checks

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export TMPDIR ?= /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlist check-netlist rtl-figures gate-figures flow flow-figures test signoff main clean layout layout-plot extract tables register-cells crossings mismatch model-records datasheet locate FORCE

# Python packages in a venv of the project's own
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

all: netlist

# gate-level register and tuner for the transistor benches
GATE_DESIGNS := ola_testreg ola_tune

$(BUILD)/syn/cells.lib:
	mkdir -p $(BUILD)/syn
	cp $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

$(BUILD)/syn/%.json: rtl/%.sv syn/%.ys $(BUILD)/syn/cells.lib
	yosys -q -l $(BUILD)/syn/$*.log syn/$*.ys

netlist: $(foreach design,$(GATE_DESIGNS),$(BUILD)/syn/$(design).json) setup
	for design in $(GATE_DESIGNS); do \
		$(PYTHON) scripts/gatelevel_spice.py $(BUILD)/syn/$$design.json --top $$design \
			--source rtl/$$design.sv --output spice/$$design.spice || exit 1; \
	done

# the committed gate-level netlists must be the ones the RTL gives
check-netlist: $(foreach design,$(GATE_DESIGNS),$(BUILD)/syn/$(design).json) setup
	for design in $(GATE_DESIGNS); do \
		$(PYTHON) scripts/gatelevel_spice.py $(BUILD)/syn/$$design.json --top $$design \
			--source rtl/$$design.sv --output $(BUILD)/syn/$$design.spice && \
		diff -u spice/$$design.spice $(BUILD)/syn/$$design.spice || exit 1; \
	done

# Icarus benches of the register and the tuner, printed as figures for signoff: the
# sums over both designs, then each design's own counts
RTL_DESIGNS := ola_testreg ola_tune

rtl-figures:
	mkdir -p $(BUILD)/rtl
	for design in $(RTL_DESIGNS); do \
		iverilog -g2012 -o $(BUILD)/rtl/$$design.vvp tb/$${design}_tb.sv rtl/$$design.sv && \
		iverilog -g2012 -o $(BUILD)/rtl/$${design}_reset.vvp tb/$${design}_reset.sv rtl/$$design.sv && \
		vvp -n $(BUILD)/rtl/$$design.vvp > $(BUILD)/rtl/$$design.log && \
		vvp -n $(BUILD)/rtl/$${design}_reset.vvp > $(BUILD)/rtl/$${design}_reset.log || exit 1; \
	done
	python3 scripts/rtl_figures.py $(foreach design,$(RTL_DESIGNS),--bench $(design)=$(BUILD)/rtl/$(design).log \
		--reset $(design)=$(BUILD)/rtl/$(design)_reset.log)

# The same benches on Yosys's netlists in the kit's functional cell models, outside
# signoff, so that a mapping slip (a flop of the wrong edge, a lost set) shows.
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

gate-figures: $(foreach design,$(RTL_DESIGNS),$(BUILD)/syn/$(design).json)
	mkdir -p $(BUILD)/rtl/gates
	for design in $(RTL_DESIGNS); do \
		for bench in tb reset; do \
			iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o $(BUILD)/rtl/gates/$${design}_$$bench.vvp \
				tb/$${design}_$$bench.sv $(BUILD)/syn/$$design.v $(KIT_VERILOG)/primitives.v \
				$(KIT_VERILOG)/sky130_fd_sc_hd.v 2> $(BUILD)/rtl/gates/$${design}_$$bench.compile.log && \
			vvp -n $(BUILD)/rtl/gates/$${design}_$$bench.vvp > $(BUILD)/rtl/gates/$${design}_$$bench.log || exit 1; \
		done; \
	done
	python3 scripts/rtl_figures.py $(foreach design,$(RTL_DESIGNS),--bench $(design)=$(BUILD)/rtl/gates/$(design)_tb.log \
		--reset $(design)=$(BUILD)/rtl/gates/$(design)_reset.log)

# Register and tuner through the stock OpenROAD flow on sky130hd. Every output stays under
# build/flow, with a copy of the kit's DRC deck cut to one thread.
FLOW_WORK := $(CURDIR)/$(BUILD)/flow
FLOW_RUN = cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/ola_logic/config.mk WORK_HOME=$(FLOW_WORK) \
	KLAYOUT_DRC_FILE=$(FLOW_WORK)/sky130hd.lydrc NUM_CORES=2

flow: $(FLOW_WORK)/flow.done

$(FLOW_WORK)/flow.done: rtl/ola_testreg.sv rtl/ola_tune.sv rtl/ola_logic.sv $(wildcard flow/ola_logic/*)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	sed 's/^threads([0-9]*)/threads(1)/' $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc > $(FLOW_WORK)/sky130hd.lydrc
	grep -q '^threads(1)' $(FLOW_WORK)/sky130hd.lydrc
	@start=$$(date +%s); \
	( $(FLOW_RUN) finish drc && \
	  $(FLOW_RUN) run RUN_SCRIPT=$(CURDIR)/flow/ola_logic/timing.tcl RUN_LOG_NAME_STEM=7_timing ) \
		> $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log >&2; \
		echo "flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }; \
	echo "flow took $$(( $$(date +%s) - start )) s" >> $(FLOW_WORK)/flow.log
	touch $@

flow-figures: flow
	python3 scripts/flow_figures.py $(FLOW_WORK)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# first sign of life: the whole filter powering up and its AC response at tt, on
# the drawn op-amp, so the layout and its extraction are built first
main: setup extract
	signoff sim signoff/ola_leapfrog.toml function --corner tt
	signoff sim signoff/ola_leapfrog.toml ac --corner tt

# results tables of README.md and doc/datasheet.rst from the last full signoff runs
tables: setup
	$(PYTHON) scripts/results_tables.py

# datasheet curves and test-bus table from the last full signoff run (not part of CI)
datasheet: setup
	$(PYTHON) scripts/plot_response.py $(BUILD)/signoff/ola_leapfrog/spec --output doc/response.png
	$(PYTHON) scripts/datasheet_figures.py --run $(BUILD)/signoff/ola_leapfrog

clean:
	rm -rf $(BUILD)

# op-amp layout from the Magic script on the kit's generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/ola_opamp.gds

$(BUILD)/layout/ola_opamp.gds: layout/ola_opamp.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	$(MAGIC) layout/ola_opamp.tcl > $(BUILD)/layout/magic.log 2>&1 < /dev/null
	@if grep -q "^Error" $(BUILD)/layout/magic.log || [ ! -f $@ ]; then \
		grep "^Error" $(BUILD)/layout/magic.log; echo "layout script failed, see $(BUILD)/layout/magic.log"; \
		rm -f $@; exit 1; fi

# Netlist that the whole-filter benches simulate: signoff's extraction of the drawn
# op-amp (capacitance only), with the parallel fingers of each device merged into one.
# The op-amp's own configuration extracts it, since the filter's names this file.
extract: $(BUILD)/extracted/ola_opamp_merged.spice

$(BUILD)/extracted/ola_opamp_merged.spice: $(BUILD)/layout/ola_opamp.gds scripts/merge_fingers.py spice/ola_opamp.spice
	signoff extract signoff/ola_opamp.toml ola_opamp
	python3 scripts/merge_fingers.py $(BUILD)/extracted/ola_opamp.spice --schematic spice/ola_opamp.spice --output $@

# picture of the drawn op-amp for the docs, with a Python that has the klayout module
PYTHON_EXE ?=

layout-plot: $(BUILD)/layout/ola_opamp.gds
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/plot_layout.py $< --output doc/ola_opamp_layout.png --width 900

# Runs outside CI, each recorded in doc/ by its own script. JOBS is the number of
# simulations at once.
JOBS ?= 2
CROSSING_BENCHES := ac stability stability_code63 startup headroom tap_block gainbank_block capbank_block rc_unit tune_stability

crossings: setup
	$(PYTHON) scripts/crossings.py config
	signoff sim $(BUILD)/crossings/ola_leapfrog_crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) \
		--corner $$($(PYTHON) scripts/crossings.py corners) --out $(BUILD)/crossings/run \
		> $(BUILD)/crossings/run.log 2>&1 || echo "signoff sim ended with status $$?" >> $(BUILD)/crossings/run.log
	signoff sim $(BUILD)/crossings/ola_leapfrog_crossings.toml ac rc_unit stability_code63 tune_stability --samples 0 -j $(JOBS) \
		--corner tt,slow_cold,fast_hot --out $(BUILD)/crossings/locked \
		> $(BUILD)/crossings/locked.log 2>&1 || echo "signoff sim ended with status $$?" >> $(BUILD)/crossings/locked.log
	$(PYTHON) scripts/crossings.py table --output doc/crossings.rst

# The testmode bench with the register's kit cells taken from the kit's layout
# (junction areas and wiring), which signoff does not simulate; see
# scripts/register_cells.py. Not part of CI; its figures are in doc/design_notes.rst.
REGISTER_CELLS = $(shell grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' spice/ola_testreg.spice | sort -u)

register-cells: setup extract
	for cell in $(REGISTER_CELLS); do signoff extract signoff/ola_leapfrog.toml $$cell || exit 1; done
	signoff sim signoff/ola_leapfrog.toml testmode --corner tt,slow_cold,fast_hot -j 3 \
		--out $(BUILD)/register_cells > $(BUILD)/register_cells.log 2>&1
	$(PYTHON) scripts/register_cells.py $(BUILD)/register_cells/spec/testmode/tt \
		$(BUILD)/register_cells/spec/testmode/slow_cold $(BUILD)/register_cells/spec/testmode/fast_hot \
		> $(BUILD)/register_cells.txt
	cat $(BUILD)/register_cells.txt

# Longer mismatch run. The counts fit about 40 minutes on 4 cores: one sample of
# ac, stability, gains and noise took 80 s of one core at tt. Each corner is a file
# target, so `make -j2 mismatch JOBS=1` runs two corners at once, and a corner
# reruns when the circuit, a bench or its count changes.
MISMATCH_tt ?= 30
MISMATCH_slow_cold ?= 45
MISMATCH_fast_hot ?= 45
MISMATCH_BENCHES := ac stability gains noise
MISMATCH := $(BUILD)/mismatch
DESIGN := $(wildcard spice/*.spice benches/fixture_*.spice benches/ac*.sp* benches/response.spice benches/gains.sp benches/noise.sp ola/*.py)

$(MISMATCH)/%.count: FORCE
	@mkdir -p $(MISMATCH)
	@echo "$(MISMATCH_$*)" | cmp -s - $@ || echo "$(MISMATCH_$*)" > $@

$(MISMATCH)/ola_leapfrog_mismatch.toml: scripts/mismatch.py $(DESIGN) | setup
	$(PYTHON) scripts/mismatch.py config

$(MISMATCH)/%.time: $(MISMATCH)/ola_leapfrog_mismatch.toml $(MISMATCH)/%.count
	start=$$(date +%s); \
	signoff sim $< $(MISMATCH_BENCHES) --corner $* --samples $(MISMATCH_$*) \
		--seed $$($(PYTHON) scripts/mismatch.py seed) -j $(JOBS) --out $(MISMATCH)/$* \
		> $(MISMATCH)/$*.log 2>&1 || echo "signoff sim ended with status $$?" >> $(MISMATCH)/$*.log; \
	echo $$(( $$(date +%s) - start )) $(JOBS) > $@

.PRECIOUS: $(MISMATCH)/%.count

mismatch: $(MISMATCH)/tt.time $(MISMATCH)/slow_cold.time $(MISMATCH)/fast_hot.time
	$(PYTHON) scripts/mismatch.py table --output doc/mismatch.rst --tt $(MISMATCH_tt) \
		--slow-cold $(MISMATCH_slow_cold) --fast-hot $(MISMATCH_fast_hot)

# The tester's fault localisation on the healthy die at three corners and on each
# planted slip of tests/faults/locate, each in a copy under build/locate, and on
# mismatch samples of the healthy die at slow_cold, which set its tolerance. The
# sample count fits about 20 minutes on two cores. Not part of CI.
LOCATE_SAMPLES ?= 240
LOCATE_SEED ?= 11

locate: setup extract
	mkdir -p $(BUILD)/locate
	signoff sim signoff/ola_leapfrog.toml taps_tester --corner slow_cold --samples $(LOCATE_SAMPLES) \
		--seed $(LOCATE_SEED) -j $(JOBS) --out $(BUILD)/locate/mismatch > $(BUILD)/locate/mismatch.log 2>&1
	$(PYTHON) scripts/localisation_record.py --jobs $(JOBS) --mismatch $(BUILD)/locate/mismatch \
		--corner slow_cold --seed $(LOCATE_SEED) --output doc/fault_localisation.rst

FORCE:

# Model records: block figures from the model bench at the three corners and with
# 30 mismatch samples at tt, then yield, every setting and the noise breakdown from
# the model (doc/model_records.rst). Not part of CI.
model-records: setup extract
	$(PYTHON) scripts/model_records.py identity
	signoff sim signoff/ola_leapfrog.toml model --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) \
		--out $(BUILD)/model_records/corners > $(BUILD)/model_records/corners.log 2>&1
	signoff sim signoff/ola_leapfrog.toml model --corner tt --samples 30 --seed 1 -j $(JOBS) \
		--out $(BUILD)/model_records/mismatch > $(BUILD)/model_records/mismatch.log 2>&1
	$(PYTHON) scripts/model_records.py write --output doc/model_records.rst
