# ORFS configuration of snip_ctrl on ihp-sg13g2

SNIP_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = snip_ctrl
export DESIGN_NICKNAME = snip_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(SNIP_FLOW)/../rtl/snip_ctrl.sv)
export SDC_FILE = $(SNIP_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform's power ring needs a core of about 100 um, whatever the cell count
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break the kit's M1.b rule, so only plain fill is used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
