export DESIGN_NAME = amp_ctrl
export PLATFORM = ihp-sg13g2

CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(CONFIG_DIR)/../rtl/amp_ctrl.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform's Liberty copies are an older revision than the kit's
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
