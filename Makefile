SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/invref.toml
BENCHES := loop step offset itest power psrr startup testmode headroom wake pins model
CORNERS := typical slow_hot slow_cold fast_cold
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup tables sizing model flow logic test typical crossings ramps mismatch kit_rules kickback curves plots results signoff clean layout layout-plot macro pins route-loads

all: setup tables sizing model flow

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

tables: build/gmid/done

build/gmid/done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid --jobs $(JOBS)
	touch $@

# the Verilog-A model, which every simulation of signoff/invref.toml loads
model: build/model/invref.osdi

build/model/invref.osdi: model/invref.va
	@mkdir -p build/model
	openvaf model/invref.va -o $@

sizing: tables
	$(PYTHON) tools/sizing.py --tables build/gmid | tee build/sizing.txt

# test-control logic: the stock flow into build/flow, and the SPICE of its
# final netlist, which circuits/invref_tctl.spice must equal
FLOW_NETLIST := build/flow/results/ihp-sg13g2/invref_tctl/base/6_final.v

flow:
	flow/run.sh build/flow
	$(PYTHON) tools/tctl_spice.py $(FLOW_NETLIST) --out build/flow/invref_tctl.spice
	@cmp -s build/flow/invref_tctl.spice circuits/invref_tctl.spice \
	    || echo "note: circuits/invref_tctl.spice differs from build/flow/invref_tctl.spice"

# Icarus testbench on the RTL and on make flow's final netlist
logic:
	$(PYTHON) -m invref.logic --out build/logic

test: setup tables model macro
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, the runs of every bench side by side
typical: setup layout model
	signoff sim $(CONFIG) $(BENCHES) --corner typical -j $(JOBS)

# corners the ranges allow besides the signed-off four, outside CI; one
# corner a job, so make -j runs them side by side
CROSSINGS := slow_cold_bcs fast_low_hot typical_high_hot slow_high_cold fast_low_cold \
    hot_low_tt_bcs hot_low_ss_bcs hot_low_ff_bcs fast_high_hot
CROSSING_BENCHES := loop step startup itest psrr testmode wake pins
crossings: $(CROSSINGS:%=crossing-%)
	cat $(CROSSINGS:%=build/crossings/%.txt) > build/crossings.txt

# A bench that misses a row at a crossing is recorded and the others still
# run; the corner's job then fails, so make -k finishes the other corners.
crossing-%: layout model
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim tools/crossings.toml $$bench --corner $* --out build/crossings/$*/$$bench || status=1; \
	done > build/crossings/$*.txt; exit $$status

# supply ramps besides the two of the start-up rows, outside CI
RAMPS := 1u,5u,20u
ramps: setup layout model
	@mkdir -p build
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) startup --corner $$corner --at vdd_ramp=$(RAMPS) || exit 1; \
	done | tee build/ramps.txt

# 30 fixed-seed mismatch samples at typical, outside CI
MISMATCH_BENCHES := loop itest power
mismatch: setup layout model
	@mkdir -p build
	@for bench in $(MISMATCH_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner typical --samples 30 || exit 1; \
	done | tee build/mismatch.txt
	$(PYTHON) tools/mismatch.py $(foreach bench,$(MISMATCH_BENCHES),build/signoff/invref.sim.$(bench)/spec/$(bench)) \
	    | tee -a build/mismatch.txt

# kickback sequences at 40 MS/s, outside CI: 20 kicks on the transistors at
# two corners and 4000 on the model at the four, the model's parameters
# extracted at each level; one corner a job, each on one core, so make -j2
# kickback runs two simulations side by side. The record takes full runs
# only, so KICK_MODEL_KICKS and KICK_LEVELS are for single targets while
# working (make kickback-model-typical KICK_MODEL_KICKS=40 KICK_LEVELS=0.85).
KICK_TRANSISTOR_CORNERS := typical slow_hot
KICK_LEVELS := 0.65,0.75,0.85
KICK_CHARGES := 10f,30f,100f
KICK_MODEL_KICKS := 4000
comma := ,
empty :=
space := $(empty) $(empty)
kickback: setup $(KICK_TRANSISTOR_CORNERS:%=kickback-transistors-%) $(CORNERS:%=kickback-model-%)
	$(PYTHON) tools/kickback_record.py build/kickback --table build/kickback.txt \
	    --summary doc/kickback_summary.rst --plots doc/plots \
	    --transistor-corners $(subst $(space),$(comma),$(KICK_TRANSISTOR_CORNERS)) \
	    --model-corners $(subst $(space),$(comma),$(CORNERS)) --model-kicks 4000

kickback-transistors-%: layout build/model/invref.osdi
	@mkdir -p build/kickback
	signoff sim tools/kickback.toml kickback --corner $* -j 1 --at level=$(KICK_LEVELS) --at charge=$(KICK_CHARGES) \
	    --out build/kickback/transistors/$* > build/kickback/transistors-$*.txt

kickback-model-%: layout build/model/invref.osdi
	@mkdir -p build/kickback
	signoff sim tools/kickback.toml kickback_model --corner $* -j 1 \
	    -D model_kicks=$(KICK_MODEL_KICKS) -D model_levels=$(KICK_LEVELS) \
	    --out build/kickback/model/$* > build/kickback/model-$*.txt

# phase margin against load and PSRR against frequency, outside CI; each
# signoff sim runs its two corners side by side on CURVE_JOBS cores
LOAD_CORNERS := typical fast_cold
PSRR_CORNERS := typical slow_hot
CURVE_LOADS := 1.5p,2p,2.5p,3p,3.5p,4p,4.5p,5p,6p
CURVE_JOBS ?= 2
curves: setup layout model
	@mkdir -p build/curves
	signoff sim tools/curves.toml load_margin --corner $(subst $(space),$(comma),$(LOAD_CORNERS)) \
	    --at load=$(CURVE_LOADS) -j $(CURVE_JOBS) --out build/curves/load > build/curves-load.txt
	signoff sim tools/curves.toml psrr_curve --corner $(subst $(space),$(comma),$(PSRR_CORNERS)) \
	    -j $(CURVE_JOBS) --out build/curves/psrr > build/curves-psrr.txt
	$(PYTHON) tools/curves.py --load-runs build/curves/load/spec/load_margin --load-corners $(LOAD_CORNERS) \
	    --psrr-runs build/curves/psrr/spec/psrr_curve --psrr-corners $(PSRR_CORNERS) \
	    --plots doc/plots --record build/curves.txt --run "make curves"

# our own LU.b and wide-metal spacing check on every drawn block and the macro
kit_rules: layout macro
	@for cell in $(LAYOUT_CELLS) invref; do \
	    $(PYTHON) tools/kit_rules.py build/layout/$$cell.gds || exit 1; \
	done

# datasheet curves from the typical runs of the loop, step and start-up benches
STARTUP_RUNS := build/signoff/invref.sim.startup/spec/startup/typical_vdd_ramp
WAKE_RUNS := build/signoff/invref.sim.wake/spec/wake/typical_start
plots: setup layout model
	signoff sim $(CONFIG) loop --corner typical
	signoff sim $(CONFIG) step --corner typical
	signoff sim $(CONFIG) startup --corner typical
	signoff sim $(CONFIG) wake --corner typical
	$(PYTHON) tools/plots.py build/signoff/invref.sim.loop/spec/loop/typical \
	    build/signoff/invref.sim.step/spec/step/typical doc/plots \
	    --startup $(STARTUP_RUNS)_100n $(STARTUP_RUNS)_50u \
	    --wake $(WAKE_RUNS)_0 $(WAKE_RUNS)_0.75 $(WAKE_RUNS)_1.5

signoff: layout macro model
	signoff run $(CONFIG)
	@for cell in $(LAYOUT_CELLS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/invref_macro.toml

# datasheet table from the last signoff run, with the mean of its offset samples
results: setup
	$(PYTHON) tools/datasheet.py build/signoff/invref/spec/values.csv doc/results.rst \
	    --run "signoff run $(CONFIG)" --config signoff/invref.limits.toml $(CONFIG) \
	    --offset-samples build/signoff/invref/spec/offset

# drawn blocks: Magic places and wires the kit's generators, each script in a
# folder of its own, then the resistor cells get the layers that Magic does
# not write
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := invref_ota invref_bias invref_itest invref_tmux
RESISTOR_CELLS := invref_ota invref_bias invref_itest

layout: $(LAYOUT_CELLS:%=layout-%)

layout-%:
	@mkdir -p build/layout
	@rm -rf build/layout/$* build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*.log; exit 1; }
	$(if $(filter $*,$(RESISTOR_CELLS)),$(PYTHON) tools/rppd_extblock.py build/layout/$*/$*.gds -o build/layout/$*.gds,cp build/layout/$*/$*.gds build/layout/$*.gds)

# the macro: layout/invref.tcl places the four blocks and the decoder's
# routed die and wires them, and writes the LEF abstract beside the GDS. Its
# LVS compares the drawn top level, which holds none of the estimated route
# loads of circuits/invref.spice.
FLOW_GDS := build/flow/results/ihp-sg13g2/invref_tctl/base/6_final.gds

$(FLOW_GDS):
	$(MAKE) flow

macro: layout $(FLOW_GDS)
	@rm -rf build/layout/invref build/layout/invref.gds build/layout/invref.lef build/layout/invref.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/invref.tcl </dev/null >build/layout/invref.log 2>&1
	@test -s build/layout/invref/invref.gds -a -s build/layout/invref/invref.lef || { tail -20 build/layout/invref.log; exit 1; }
	cp build/layout/invref/invref.gds build/layout/invref.gds
	cp build/layout/invref/invref.lef build/layout/invref.lef
	sed '/^c/d' circuits/invref.spice > build/layout/invref.spice

# the top level's route loads from the extracted macro, less what the blocks'
# own extractions hold, beside the loads of circuits/invref.spice
route-loads: macro
	@rm -rf build/routeloads
	signoff extract signoff/invref_macro.toml invref --out build/routeloads/macro --to build/routeloads/macro_cells
	signoff extract $(CONFIG) --out build/routeloads/leaves --to build/routeloads/leaf_cells
	$(PYTHON) tools/route_loads.py build/routeloads/macro_cells/invref.spice build/routeloads/leaf_cells

# the pin tables of the datasheet and the README, from the macro's LEF
pins: macro
	$(PYTHON) tools/lef_pins.py build/layout/invref.lef --rst doc/macro_pins.rst --markdown README.md

# the macro, the core, and the bias, copy and mux side by side
layout-plot: layout macro
	$(PYTHON) tools/layout_plot.py build/layout/invref.gds doc/plots/invref_layout.png
	$(PYTHON) tools/layout_plot.py build/layout/invref_ota.gds doc/plots/invref_ota_layout.png
	$(PYTHON) tools/layout_plot.py build/layout/invref_bias.gds build/layout/invref_itest.gds \
	    build/layout/invref_tmux.gds doc/plots/invref_leaves_layout.png

clean:
	rm -rf build
