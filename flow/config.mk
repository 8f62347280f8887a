# ---------------------------------------------------------------------------
# config.mk: ORFS design settings of kick_test
# ---------------------------------------------------------------------------

ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = kick_test
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ROOT)/rtl/kick_test.sv
export SDC_FILE      = $(ROOT)/flow/kick_test.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5 5 65 65
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.1
