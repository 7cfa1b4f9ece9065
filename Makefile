# ---------------------------------------------------------------------------
# Makefile  build targets for r2r_driver
# ---------------------------------------------------------------------------

IVERILOG ?= iverilog

BUILD    := build
RTL_OUT  := $(BUILD)/rtl
RTL_SRC  := rtl/r2r_ctrl.sv rtl/r2r_ctrl_cosim.sv

.PHONY: all rtl clean

all: rtl

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

rtl: $(RTL_OUT)/r2r_ctrl.vvp

$(RTL_OUT)/r2r_ctrl.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s r2r_ctrl_cosim -o $@ $(RTL_SRC)

# ---------------------------------------------------------------------------
# Housekeeping
# ---------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
