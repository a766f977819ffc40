export DESIGN_NAME     = testctl
export DESIGN_NICKNAME = testctl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CORBI_ROOT)/logic/testctl.sv
export SDC_FILE           = $(CORBI_ROOT)/logic/flow/testctl.sdc
export SYNTH_HDL_FRONTEND = slang

# a small fixed die, so the run takes a few minutes
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.45

# repair both corners, since the stock flow repairs one by default
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_GLOBAL_PLACE_TCL            = $(CORBI_ROOT)/logic/flow/padding.tcl
export PRE_RESIZE_TCL                  = $(CORBI_ROOT)/logic/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL            = $(CORBI_ROOT)/logic/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CORBI_ROOT)/logic/flow/padding.tcl
export PRE_CTS_TCL                     = $(CORBI_ROOT)/logic/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(CORBI_ROOT)/logic/flow/padding.tcl
export PRE_FILLCELL_TCL                = $(CORBI_ROOT)/logic/flow/padding.tcl
