# ORFS configuration of nitfir2_logic on ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = nitfir2_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/nitfir2_logic.sv \
                       $(FLOW_SOURCE)/../rtl/nitfir2_drivers.sv \
                       $(FLOW_SOURCE)/../rtl/nitfir2_sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)/nitfir2_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's own Liberty, which the analog runs' cells match, at both corners
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# Pins on the top and bottom edges only, away from the via stacks that join the
# rails to the ring at the left and right
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# The delay line, the phase gates and the drivers are the cells that the analog
# runs simulate, so keep.tcl keeps them and their nets from resizing and
# buffering, and only the inputs get port buffers.
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/keep.tcl
export BUFFER_PORTS_ARGS = -inputs

# clock tree, within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05

# The resizer stops with an error where a pin swap would reconnect a pin on a
# kept net, instead of leaving that move out. Cloning reconnects pins too.
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1

# filler without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCE)/fill.tcl

export OR_SEED = 7
