# golref controller, stock flow on ihp-sg13g2

CONFIG_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = golref_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONFIG_DIR)/golref_ctrl.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area, since the slowest clock is 1 MHz
export ABC_AREA = 1

# Corners and their Liberty, written by golref.flow
include $(CONFIG_DIR)/corners.mk

# Floorplan
export CORE_UTILIZATION = 45

# Leave 2.5 um more than the platform between the die edge and the core, because the
# power ring's via stacks otherwise come within Metal3 spacing of the pins.
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60

# Put the tracks of Metal1 to Metal5 on the cell grid, because the platform's own tracks miss
# the pins and slow the router down threefold.
export MAKE_TRACKS = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
