# ------------------------------------------------------------------------------
# config.mk           vq_ctrl in the stock OpenROAD flow
# ------------------------------------------------------------------------------
VQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ---- design ------------------------------------------------------------------
export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = vq_ctrl
export DESIGN_NICKNAME    = vq_ctrl
export VERILOG_FILES      = $(VQ_ROOT)/rtl/vq_ctrl.sv
export SDC_FILE           = $(VQ_ROOT)/flow/vq_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------
# both corners repaired (the stock flow repairs one otherwise)
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ---- floorplan ---------------------------------------------------------------
# core inside the platform's 17.5 um ring margin; 75 um wide for the stock grid's TopMetal1 straps
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.6

# ---- clock tree --------------------------------------------------------------
# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- routing -----------------------------------------------------------------
# tracks on the cells' grid, lighter layer adjustment: a third of the routing time
export MAKE_TRACKS   = $(VQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(VQ_ROOT)/flow/fastroute.tcl

# ---- fill and hooks ----------------------------------------------------------
# plain fill: the kit's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# u_div kept through repair_clock_inverters (flow/pre_cts.tcl)
export PRE_CTS_TCL = $(VQ_ROOT)/flow/pre_cts.tcl
