# --------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the SAR controller
# --------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ---- Design -----------------------------------------------------------------

export DESIGN_NAME     = cietrak_ctrl
export DESIGN_NICKNAME = cietrak_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cietrak_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ---- Corners ----------------------------------------------------------------
# The stock flow repairs one corner unless it is given both.

SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement ------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ---- Timing repair ----------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
