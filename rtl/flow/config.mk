export PLATFORM    = sky130hd
export DESIGN_NAME = saarl_encoder

# The flow places and routes the netlist of rtl/synth.tcl, the one that the converter bench
# simulates. Its own ABC script gave -0.48 ns of setup slack at ss_n40C_1v60 (two or4_1 in series).
export VERILOG_FILES       = $(DESIGN_DIR)/../saarl_encoder.sv
export SYNTH_HDL_FRONTEND  = slang
export SYNTH_NETLIST_FILES = $(WORK_HOME)/netlist/saarl_encoder.v
export SDC_FILE            = $(DESIGN_DIR)/constraint.sdc
export CORE_UTILIZATION    = 25

# CORNERS
# The converter runs down to -40 C at 1.62 V, where these cells are slowest cold.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
