export DESIGN_NAME = unapa28_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/unapa28_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
# The platform's power ring needs a core of 100 um and 20 um around it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ROUTING
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
