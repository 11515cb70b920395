# plarx_ctrl on sky130hd through the stock OpenROAD-flow-scripts (flow/run.py drives it; nothing here is
# copied from the flow). Paths count from this file's folder, so the flow may run from anywhere.
PLARX_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = plarx_ctrl
export DESIGN_NICKNAME = plarx_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PLARX_FLOW)/../rtl/plarx_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PLARX_FLOW)/constraint.sdc
# the flow unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads the SDC under this name
export PLARX_SDC          = $(PLARX_FLOW)/constraint.sdc

# Both sign-off corners in every timing step, so that repair sees the slow setup and the fast hold at once.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 2,500 cells, most of them flops: a loose core keeps routing and the hold buffers easy
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# repair past zero by a margin, so that routing's detours and the extraction do not eat the slack
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Timing repair after the tree with the SDC read again (propagated clocks): post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PLARX_FLOW)/post_cts.tcl
# the figures of both corners, read by run.py, after the flow's own final report
export POST_FINAL_REPORT_TCL  = $(PLARX_FLOW)/figures.tcl

# fixed seed for the detailed router (placement is deterministic)
export OR_SEED = 1
