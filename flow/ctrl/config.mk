# ---------------------------------------------------------------------------
# config.mk  tobttd_ctrl on the stock OpenROAD flow, sky130hd
# ---------------------------------------------------------------------------

export DESIGN_NAME     = tobttd_ctrl
export DESIGN_NICKNAME = tobttd_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/delay_decode.sv $(CTRL_ROOT)/rtl/tobttd_ctrl.sv
export SDC_FILE      = $(CTRL_ROOT)/flow/ctrl/constraint.sdc

# ---- timing corners ----
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---- floorplan ----
# 97 pins, most of them the trim words' feedthroughs, set the edge rather
# than the cell area.
export DIE_AREA     = 0 0 90 90
export CORE_AREA    = 10 10 80 80
export PLACE_DENSITY = 0.35
