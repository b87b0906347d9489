# flow/run.py names the block on make's command line
export DESIGN_NAME ?= ramp_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# design
export VERILOG_FILES = $(PROJECT_DIR)/rtl/$(DESIGN_NAME).sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME).sdc

# Keep the RTL's state encoding, as scripts/synth_*.ys do, so that the routed netlists
# have the registers that the benches simulate, not a one-hot re-encoding. stim_ctrl's
# outputs are its state bits, and a re-encoding would decode them through gates that
# can glitch.
export SYNTH_ARGS = -nofsm

# corners, from the kit's Liberty
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# The flow repairs hold without the 5% derate and the capacitance spread that the
# timing runs in run.py apply, so it repairs to 100 ps.
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# The Liberty's fanout limit of 8 holds for the clock tree too, at the leaves and at
# the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Plain fill only. Decap cells can break M1.b in the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
