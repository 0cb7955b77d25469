FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = remneut_gain_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/remneut_gain_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/remneut_gain_ctrl.sdc

# TIMING CORNERS
# The kit's own Liberty, so the flow times the cells that synthesis and the testbenches use.
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The stock grid's rings and TopMetal straps need a core of about 55 um a side, far more than
# the cells fill, so the core is set at 168 sites by 21 rows instead of by utilisation. The
# margin keeps 8 um between the outer ring and the die edge, because the ring's via stacks
# beside the pins left the router a spacing it never cleared.
export DIE_AREA = 0 0 130.56 132.3
export CORE_AREA = 24.96 26.46 105.6 105.84
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow's own repair after the tree runs before the SDC has seen the built tree. It is
# skipped, and post_cts.tcl repairs against propagated clocks instead. SDC_FILE is unset by
# that stage, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export GAIN_CTRL_SDC = $(SDC_FILE)

# FILL
# Decap cells carry metal of their own, so only the plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
