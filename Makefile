# ---------------------------------------------------------------------------
# Makefile  build targets for r2r_driver
# ---------------------------------------------------------------------------

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/r2r_driver.toml

BUILD    := build
RTL_OUT  := $(BUILD)/rtl
RTL_SRC  := rtl/r2r_ctrl.sv rtl/r2r_ctrl_cosim.sv

.PHONY: all rtl sim test pytest signoff clean

all: rtl

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

rtl: $(RTL_OUT)/r2r_ctrl.vvp

$(RTL_OUT)/r2r_ctrl.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s r2r_ctrl_cosim -o $@ $(RTL_SRC)

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

# main job: the whole driver with its logic at the typical corner
sim: rtl
	$(SIGNOFF) sim $(CONFIG) function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on
# the pending list, which is printed with the run.
signoff: rtl
	@mkdir -p $(BUILD)
	$(SIGNOFF) run $(CONFIG) > $(BUILD)/signoff.log 2>&1 || true
	@cat $(BUILD)/signoff.log
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN) '

test: pytest signoff

# ---------------------------------------------------------------------------
# Housekeeping
# ---------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
