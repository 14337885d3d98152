# Mislope logic on sky130hd

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mislope_logic
export DESIGN_NICKNAME = mislope_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/mislope_logic.sv \
                       $(LOGIC_DIR)/mislope_sequencer.sv \
                       $(LOGIC_DIR)/mislope_counter.sv \
                       $(LOGIC_DIR)/mislope_sync.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(LOGIC_DIR)/flow/constraint.sdc

# Repair and time at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Strip along the pixel edge, analog side at the top
export DIE_AREA = 0 0 240 40
export CORE_AREA = 4.6 5.44 235.52 35.36
export IO_CONSTRAINTS = $(LOGIC_DIR)/flow/pins.tcl
export PLACE_DENSITY = 0.55

export OR_SEED = 1

# Time the final database at each corner after the stock report
export POST_FINAL_REPORT_TCL = $(LOGIC_DIR)/flow/report_timing.tcl
