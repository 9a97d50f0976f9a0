export PLATFORM = sky130hd
export DESIGN_NICKNAME = $(DESIGN_NAME)
export VERILOG_FILES = $(sort $(wildcard $(FLOW_RUN)/src/*.sv))
export SDC_FILE = $(FLOW_RUN)/config/$(DESIGN_NAME).sdc
export ALAVEK_SDC = $(SDC_FILE)

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
# The kit's adder map fixes every sum as a half-adder chain, which ABC cannot
# restructure; the sequencer's lane counts came out 12 ns slower with it.
export ADDER_MAP_FILE :=

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
export RCX_SLOW_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export RCX_FAST_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

# repair
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export OR_SEED = 17

# placement and routing
# Every cell keeps a free site on each side in detailed placement. Without it the
# detailed router left a few met1 shorts between abutting complex cells (a221o,
# a222oi, o21ai) that only its stubborn-tile pass cleared, at 12 to 46 CPU minutes.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(FLOW_RUN)/config/fastroute.tcl

# hooks
export PRE_DETAIL_PLACE_TCL = $(FLOW_RUN)/config/padding.tcl
export PRE_CTS_TCL = $(FLOW_RUN)/config/padding.tcl
export POST_CTS_TCL = $(FLOW_RUN)/config/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_RUN)/config/access.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_RUN)/config/post_grt.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_RUN)/config/access.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_RUN)/config/corners.tcl
