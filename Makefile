# ---------------------------------------------------------------------------
# Makefile  build targets for r2r_driver
# ---------------------------------------------------------------------------

IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CONFIG   := signoff/r2r_driver.toml

BUILD    := build

# Python steps run in a virtual environment under build/, whose bin/ leads
# PATH for every recipe, so signoff's post scripts and command benches take
# its python3 too. Current Debian refuses pip outside one (PEP 668).
SYSTEM_PYTHON ?= python3
VENV          := $(CURDIR)/$(BUILD)/venv
PYTHON        := $(VENV)/bin/python3
export VIRTUAL_ENV := $(VENV)
export PATH        := $(VENV)/bin:$(PATH)
RTL_OUT  := $(BUILD)/rtl
RTL_SRC  := rtl/r2r_ctrl.sv rtl/r2r_ctrl_cosim.sv

.PHONY: all rtl logic-bench flow gates layout extract layout-png floorplan sim test pytest signoff budget crossings model-records python-packages clean

all: rtl gates

# A failed recipe removes its target, so a half-run flow is never taken.
.DELETE_ON_ERROR:

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

# d_cosim model, for the benches that hold clk still
rtl: $(RTL_OUT)/r2r_ctrl.vvp

$(RTL_OUT)/r2r_ctrl.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s r2r_ctrl_cosim -o $@ $(RTL_SRC)

logic-bench:
	@mkdir -p $(BUILD)
	@bash benches/logic_bench.sh > $(BUILD)/logic_bench.out || { cat $(BUILD)/logic_bench.out; exit 1; }
	@cat $(BUILD)/logic_bench.out
	@grep -qx 'failures = 0' $(BUILD)/logic_bench.out

# The stock flow tracks the RTL and the SDC but not its own settings, so a
# change to any flow file starts it afresh.
FLOW_OUT    := $(BUILD)/flow/results/sky130hd/r2r_ctrl/base
FLOW_SRC    := rtl/r2r_ctrl.sv flow/config.mk flow/r2r_ctrl.sdc flow/corner_slack.tcl flow/run.sh
KIT_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: $(FLOW_OUT)/6_final.v

$(FLOW_OUT)/6_final.v: $(FLOW_SRC) | $(VENV)/ready
	rm -rf $(BUILD)/flow
	bash flow/run.sh

# routed netlist as kit cells, for the function bench
gates: $(BUILD)/gates/r2r_ctrl.spice

$(BUILD)/gates/r2r_ctrl.spice: $(FLOW_OUT)/6_final.v r2r/gates.py | $(VENV)/ready
	$(PYTHON) -m r2r.gates $< $(KIT_CELLS) $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

MAGIC     ?= magic
KLAYOUT   ?= klayout
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN     := r2r_input r2r_classab r2r_gmloop r2r_bias r2r_fbnet
LAYOUT    := $(BUILD)/layout

layout: $(DRAWN:%=$(LAYOUT)/%.gds)

# Each script writes its block's .mag and .gds into the folder it runs in.
$(LAYOUT)/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: $@ was not written, see $(@D)/$*.log" >&2; exit 1; }

# Extracted netlists that the driver simulates: Magic's extraction, from
# the block's own configuration, with its parallel fingers merged into one
# device each, which runs about thirteen times faster with the same figures.
EXTRACTED := $(BUILD)/extracted
MERGED    := $(BUILD)/merged

extract: $(DRAWN:%=$(MERGED)/%.spice)

$(MERGED)/%.spice: $(LAYOUT)/%.gds r2r/fingers.py | $(VENV)/ready
	$(SIGNOFF) extract signoff/$*.toml $* --to $(EXTRACTED)
	$(PYTHON) -m r2r.fingers $(EXTRACTED)/$*.spice $@

# pictures for the documents, committed
layout-png: layout
	for cell in $(DRAWN); do $(KLAYOUT) -zz -r layout/png.py -rd gds=$(LAYOUT)/$$cell.gds -rd png=doc/$${cell}_layout.png; done

# block placement, route lengths and the wire loads that r2r_analog takes
floorplan: layout flow
	$(KLAYOUT) -zz -r layout/floorplan.py
	$(KLAYOUT) -zz -r layout/png.py -rd gds=$(LAYOUT)/r2r_floorplan.gds -rd png=doc/r2r_floorplan.png

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

# main job: the whole driver with its logic at the typical corner
sim: gates extract
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Python packages that the scripts import, into the virtual environment
PYTHON_PACKAGES := numpy pytest
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check

$(VENV)/ready:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PIP) $(PYTHON_PACKAGES)
	touch $@

python-packages: $(VENV)/ready

pytest: python-packages
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole, all of them side by side,
# so that the short ones fill the cores that the driver's last long runs
# leave idle. Each may take every core; the machine shares them out. Only
# SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the
# pending list, which is printed with the runs.
CONFIGS  := r2r_driver r2r_saturation r2r_crossings r2r_input r2r_classab r2r_gmloop r2r_bias r2r_fbnet
JOBS     ?= $(shell nproc)

signoff: rtl gates extract python-packages
	@mkdir -p $(BUILD)
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run signoff/$$config.toml -j $(JOBS) > $(BUILD)/signoff.$$config.log 2>&1 & \
	done; wait
	@for config in $(CONFIGS); do cat $(BUILD)/signoff.$$config.log; done
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    tail -n 1 $(BUILD)/signoff.$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "signoff: $$config did not pass"; exit 1; }; \
	done

# Mismatch budget by device group, outside CI, at one corner
BUDGET_CORNER ?= ss_cold
budget: rtl python-packages
	$(SIGNOFF) sim $(CONFIG) gm_sweep --corner $(BUDGET_CORNER) --samples 2 --schematic
	$(PYTHON) -m r2r.budget $(BUILD)/signoff/r2r_driver.sim.gm_sweep/spec/gm_sweep/$(BUDGET_CORNER)_sample_1 $(BUILD)/budget/$(BUDGET_CORNER)

# Corner crossings, outside CI: every per-corner row of the driver on the
# extracted core, at the crossings of the ranges that CI's corners leave out.
crossings: rtl gates extract python-packages
	$(SIGNOFF) run benches/crossings.toml

# Long records of the model, outside CI: settling from every start level
# and the settled output error over the whole range, into the documents
MODEL_CORNER  ?= tt
MODEL_RECORDS := $(BUILD)/model_records
MODEL_RUN     := $(MODEL_RECORDS)/spec/model/$(MODEL_CORNER)

model-records: rtl extract python-packages
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(MODEL_RECORDS)
	$(PYTHON) -m r2r.model_bench --records $(MODEL_RECORDS)/records.csv --folder $(MODEL_RECORDS)/long \
	    --header $(MODEL_RUN)/header.spice --netlist $(MODEL_RUN)/cells.spice
	$(PYTHON) -m r2r.model_bench --report $(MODEL_RECORDS)/records.csv doc/model_records.rst \
	    "signoff sim of the model bench at $(MODEL_CORNER) (five blocks extracted), sources of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells layout benches r2r || echo ' with local changes')"

test: pytest signoff

# Datasheet curves and tables from the driver's last sign-off run, outside
# CI. Later folders in DATASHEET_RUNS replace the benches they hold.
DATASHEET_RUNS ?= $(BUILD)/signoff/r2r_driver
.PHONY: datasheet
datasheet: python-packages
	@for run in $(DATASHEET_RUNS); do \
	    test -f $$run/spec/values.csv || { echo "datasheet: no sign-off run in $$run, make test writes it" >&2; exit 1; }; \
	done
	$(PIP) matplotlib numpy
	$(PYTHON) -m r2r.datasheet $(DATASHEET_RUNS)

# ---------------------------------------------------------------------------
# Housekeeping
# ---------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
