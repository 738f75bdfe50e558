# whirladc sequencer in the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = whirladc_seq
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/whirladc_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500000

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair at the slow and fast corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells left out of the fill, to keep detailed routing clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
