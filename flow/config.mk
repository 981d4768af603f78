# quaspad_counter on the stock sky130hd flow, read by flow/run.sh
export DESIGN_NAME = quaspad_counter
export DESIGN_NICKNAME = quaspad_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(QUASPAD_ROOT)/rtl/quaspad_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(QUASPAD_ROOT)/flow/constraint.sdc

# about 40 cells: a small core at low density routes cleanly
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the flow repairs and reports both Liberty corners, not typical alone:
# slow at 100 C and 1.60 V and fast at -40 C and 1.95 V bracket the
# channel's logic supply of 1.62 to 1.98 V over -20 to 85 C
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# repair hold to 0.1 ns at the flow's own corners, so that the slack rows,
# read with one Liberty corner loaded at a time, keep a margin over zero
export HOLD_SLACK_MARGIN = 0.1
