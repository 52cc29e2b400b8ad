# wake_seq through the stock flow on sky130hd; flow/seqflow.tcl runs it
export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/wake_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
# The flow repairs only what it times, so every OpenROAD step loads both Liberty sets
# (synthesis maps to the platform's typical set).
# At 1.60 V the slow cells are slower at -40 C than at 100 C, and this block's hold paths
# are shortest with the fast cells at -40 C, so both sets are the cold ones: slow at 1.60 V,
# under the 1.62 V end, and fast at 1.95 V, 30 mV short of the 1.98 V end.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# About seventy cells; the core leaves room for two straps of the grid each way.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.40
