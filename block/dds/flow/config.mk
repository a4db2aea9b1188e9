export DESIGN_NAME = dds
export PLATFORM = ihp-sg13g2

DDS_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(DDS_HOME)/rtl/dds.sv \
                       $(DDS_HOME)/rtl/dds_reset_sync.sv
export SDC_FILE = $(DDS_HOME)/flow/dds.sdc
export DDS_SDC_FILE = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# Floorplan. The core's origin (20.16, 22.68) um lies on both access grids: 42 sites of 0.48 um
# in x, and six rows of 3.78 um (54 Metal1 pitches) in y. initialize_floorplan starts the rows at
# a multiple of the row height from the die's origin, so a core edge between two such multiples
# would move. The core is 210 sites (100.8 um) by 25 rows (94.5 um), and the platform's power
# ring needs about 20 um between core and die.
export DIE_AREA = 0 0 141.12 138.6
export CORE_AREA = 20.16 22.68 120.96 117.18

# the Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow repairs the slow and the fast corner, each with the kit's Liberty and avrow's, which the
# platform's SLOW_LIB_FILES and FAST_LIB_FILES take from the ADDITIONAL_SLOW_LIBS and
# ADDITIONAL_FAST_LIBS of flow/avrow.mk. Without CORNERS it repairs the typical corner alone, and the fast
# corner's hold slack is whatever is left over. The hold margin is twice the 25 ps by which the
# flow's last slack differed from signoff's on a small block, whose extraction takes the kit's
# minimum RC at the fast corner.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# timing repair after the tree, with the SDC read again (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DDS_HOME)/flow/post_cts.tcl

# avrow's cells, ties, tracks and insertion hooks, with the settings' defaults
include $(abspath $(DDS_HOME)/../..)/flow/avrow.mk
