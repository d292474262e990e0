# ------------------------------------------------------------------
# config.mk  OpenROAD flow of the cancellation logic on sky130hd
# ------------------------------------------------------------------
export DESIGN_NAME     = cancel
export DESIGN_NICKNAME = cancel
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEVDEL_ROOT)/rtl/cancel.sv
export SDC_FILE      = $(SEVDEL_ROOT)/flow/cancel.sdc
export SYNTH_ARGS    = -noabc

# Slow and fast corners, with the lowest supply the slow library offers
# inside the specification's 1.62 V
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
