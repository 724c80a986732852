# ------------------------------------------------------------------------------
# config.mk                  ORFS settings of khucap_ctrl on sky130hd
# ------------------------------------------------------------------------------

KHUCAP_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KHUCAP_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = khucap_ctrl
export PLATFORM      = sky130hd
export VERILOG_FILES = $(KHUCAP_FLOW)/../rtl/khucap_ctrl.sv
export SDC_FILE      = $(KHUCAP_FLOW)/khucap_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The slow view at 1.60 V lies below the 1.71 V of ss_cold, and the fast view at
# 1.95 V above the 1.89 V of ff_hot. run.sh times ss_n40C_1v60 too.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KHUCAP_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KHUCAP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.55
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.10

# Magic's full DRC flags licon.8a inside the library's clkdlybuf4s15 cells (two
# in a lone clkdlybuf4s15_1, where the kit's KLayout deck finds none), so hold
# repair is left to the other delay cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2
