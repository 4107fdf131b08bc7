# HERD trim SAR on ihp-sg13g2

export DESIGN_NAME = herd_trim_sar
export PLATFORM = ihp-sg13g2

# Sources beside this file
source_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(source_dir)/herd_trim_sar.sv
export SDC_FILE = $(source_dir)/herd_trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a core of at least 100 um placed 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export MAKE_TRACKS = $(source_dir)/make_tracks.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, and the clock tree must keep to it as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(source_dir)/fastroute.tcl
export OR_SEED = 1

# Fill
# Decap cells are left out because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
