# ------------------------------------------------------------------------------
# Makefile              Build, simulate and sign off elm-railkeep
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     := signoff/elm-railkeep.toml
CORNER     ?= typical
VIN        ?=
TEMP       ?=
BLOCK      ?= cmp
N          ?= 50
JOBS       ?= 2
SAMPLES    ?= 2000
DRAWS      ?= 8
SEED       ?= 1

LEAVES     := ref_ladder bias zone_comparator strongarm power_array c_out
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
COSIM      := build/cosim/railkeep_cosim.so
RTL        := rtl/railkeep_clock_gate.sv rtl/railkeep_ctrl.sv rtl/railkeep_cosim.sv
FLOW_DONE  := build/flow/flow.done
FLOW_V     := build/flow/results/ihp-sg13g2/railkeep_ctrl/base/6_final.v
GATES      := build/gates/railkeep_ctrl.spice

export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS        := build/layout/droop_path.gds

AT_FLAG    := $(if $(VIN),--at vdd=$(VIN)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all netlist cosim flow gates quiescent-gates sim mc crossings model yield layout plot curves datasheet test pytest signoff clean

all: netlist cosim $(GDS)

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh build/netlist $<

cosim: $(COSIM)

$(COSIM): $(RTL) scripts/cosim.sh
	scripts/cosim.sh $@ $(RTL)

# ------------------------------------------------------------------------------
# Controller through the OpenROAD flow, and on transistors
# ------------------------------------------------------------------------------

flow: $(FLOW_DONE)

$(FLOW_DONE): rtl/railkeep_clock_gate.sv rtl/railkeep_ctrl.sv $(wildcard flow/*)
	flow/run_flow.sh build/flow

gates: $(GATES)

$(GATES): $(FLOW_DONE) scripts/gate_netlist.py spice/railkeep_ctrl_cosim.spice
	$(PYTHON) scripts/gate_netlist.py $(FLOW_V) $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(GDS) netlist
	scripts/drc.sh $(GDS) build/layout/drc
	signoff extract signoff/droop_path.toml

plot: $(GDS)
	klayout -zz -r scripts/plot_layout.py -rd gds=$(GDS) -rd png=doc/droop_path_layout.png -rd width=420

$(GDS): layout/droop_path.tcl scripts/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/droop_path.tcl $@ \
	    >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) scripts/extblock.py $@

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

sim: all
	signoff sim $(CONFIG) load_step --corner $(CORNER) $(AT_FLAG)

mc: all
ifeq ($(BLOCK),cmp)
	signoff sim $(CONFIG) offset_mc --corner slow --at temp=-40,125 --samples $(N) -j $(JOBS)
else ifeq ($(BLOCK),zone)
	signoff sim $(CONFIG) droop_response --corner typical,slow --samples $(N) -j $(JOBS)
else ifeq ($(BLOCK),unit)
	signoff sim $(CONFIG) unit_spread --corner slow,typical,fast --samples $(N) -j $(JOBS)
else
	@echo "make mc: no Monte Carlo bench for BLOCK=$(BLOCK) (cmp, zone or unit)" >&2; exit 1
endif

# Shortest bench of each block and one load step at each crossing
CROSSINGS  := slow_hot,fast_hot_low,fast_cold_high,slow_best_passives,fast_worst_passives

crossings: all
	signoff sim crossings/crossings.toml droop_response trim_span unit_spread load_step \
	    --corner $(CROSSINGS) --out build/crossings -j $(JOBS) | tee build/crossings.log
	$(PYTHON) scripts/crossings_table.py build/crossings.log doc/crossings_table.rst

# Quiescent current with the routed controller on transistors. It takes 5 to
# 6 CPU hours, so it runs outside sign-off, and its result is recorded in the
# README.
quiescent-gates: all gates
	signoff sim $(CONFIG) quiescent_gates --corner typical --at vdd=1.2 --at iload=0.1m \
	    --out build/quiescent_gates

# ------------------------------------------------------------------------------
# Event-driven model
# ------------------------------------------------------------------------------

# The model bench at one corner, model and transistor undershoot side by side
model: all
	rm -rf build/model/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) -m railkeep.model compare build/model/$(CORNER)

# Lock and droop yield at VIN 0.9 V. The block decks run once without
# mismatch for the parameters and DRAWS times with it for the sigmas, and the
# transistor step is left out of both.
YIELD_CORNERS := typical,slow,fast
YIELD_OUT     ?= build/yield

yield: all
	rm -rf $(YIELD_OUT)
	signoff sim $(CONFIG) model_blocks --corner $(YIELD_CORNERS) --at vdd=0.9 \
	    --out $(YIELD_OUT)/nominal -j $(JOBS)
	signoff sim $(CONFIG) model_blocks --corner $(YIELD_CORNERS) --at vdd=0.9 --samples $(DRAWS) \
	    --out $(YIELD_OUT)/mismatch -j $(JOBS)
	$(PYTHON) -m railkeep.model yield --nominal $(YIELD_OUT)/nominal --mismatch $(YIELD_OUT)/mismatch \
	    --samples $(SAMPLES) --seed $(SEED) | tee $(YIELD_OUT)/yield.txt

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# Run folders of signoff sim and signoff run that the curves and the table
# are drawn from (matplotlib is needed here only)
REGULATE_RUN ?= build/runs/regulate/spec/regulate/typical_iload_3m_vdd_1.32
STEP_RUN     ?= build/runs/load_step/spec/load_step/typical
RELEASE_RUN  ?= build/runs/load_release/spec/load_release/typical
OFFSET_RUN   ?= build/runs/offset_mc
TRIM_RUN     ?= build/runs/trim_transfer/spec/trim_transfer/typical
SIGNOFF_RUN  ?= build/signoff/elm-railkeep
SIGNOFF_RUN_NAME ?= the last sign-off run (signoff run signoff/elm-railkeep.toml)

curves:
	$(PYTHON) scripts/plot_curves.py startup $(REGULATE_RUN) doc/curve_startup.png
	$(PYTHON) scripts/plot_curves.py step $(STEP_RUN) $(RELEASE_RUN) doc/curve_step.png
	$(PYTHON) scripts/plot_curves.py offset $(OFFSET_RUN) doc/curve_offset.png
	$(PYTHON) scripts/plot_curves.py trim $(TRIM_RUN) doc/curve_trim.png

datasheet:
	$(PYTHON) scripts/datasheet_table.py $(SIGNOFF_RUN)/spec/values.csv \
	    "$(SIGNOFF_RUN_NAME)" doc/electrical.rst

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
