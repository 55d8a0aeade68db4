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

# The platform's map file turns OPENROAD_CLKGATE into the kit's latch gate
# only with this macro defined, and into a bare wire without it.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# ---- Corners ----------------------------------------------------------------
# The stock flow repairs one corner unless it is given both.

SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement ------------------------------------------------
# At 40 % the route left metal3 spacing violations between edge pins and a
# VDD strap.

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Placement put a clkdlybuf4s15_1 on every port, 27 in all, which drew
# 1.0 uW at 800 kS/s. The registers drive the outputs' 10 fF themselves, and
# the inputs come from a buf_2.

export DONT_BUFFER_PORTS = 1

# ---- Clock tree -------------------------------------------------------------
# Small buffers and no dummy loads: the tree runs at up to 20 MHz for about
# 80 sinks, and one built of clkbuf_16 took half the block's power. No net
# has more than 39 sinks, so clkbuf_1 at the root and the leaves keeps the
# slow corner's setup slack near 1 ns and drew 0.04 uW less than clkbuf_2
# at 32 kS/s. Without -no_insertion_delay, CTS delays the free registers'
# branch by the gate's own delay with a chain of buffers at the full clock
# rate; the skew left instead is timed and repaired like any other.

CTS_BUFFERS     = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2
CTS_END_BUFFERS = sky130_fd_sc_hd__clkbuf_1

export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -no_insertion_delay -buf_list {$(CTS_BUFFERS)} \
                  -root_buf $(CTS_END_BUFFERS) -sink_clustering_buffer $(CTS_END_BUFFERS)

# ---- Timing repair ----------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
