export DESIGN_NAME = dds
export PLATFORM = ihp-sg13g2

AVROW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../../..)

export VERILOG_FILES = $(AVROW_ROOT)/block/dds/rtl/dds.sv \
                       $(AVROW_ROOT)/block/dds/rtl/dds_reset_sync.sv
export SDC_FILE = $(AVROW_ROOT)/block/dds/flow/dds.sdc
export DDS_SDC_FILE = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# avrow cells
AVROW_CELLS = av_tap av_tiehi av_tielo av_decap_6 av_decap_12 av_decap_24 av_antenna_2 av_spare_x2n2
export ADDITIONAL_LEFS += $(foreach cell,$(AVROW_CELLS),$(AVROW_ROOT)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS += $(AVROW_ROOT)/lib/avrow_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(AVROW_ROOT)/lib/avrow_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(AVROW_ROOT)/lib/avrow_fast_1p32V_m40C.lib
# the cells' GDS as `make cells` draws it; the Makefile's block target builds the cells first
# and names its own folder, since BUILD can move them
AVROW_GDS_DIR ?= $(AVROW_ROOT)/build/cells
export ADDITIONAL_GDS += $(foreach cell,$(AVROW_CELLS),$(AVROW_GDS_DIR)/$(cell).gds)

# the platform's config is read after this file and sets the kit's tie cells with a plain
# assignment, so override is needed for avrow's to win
override export TIEHI_CELL_AND_PORT = av_tiehi L_HI
override export TIELO_CELL_AND_PORT = av_tielo L_LO

# Floorplan. The core's origin (20.16, 22.68) um lies on both access grids: 42 sites of 0.48 um
# in x, and six rows of 3.78 um (54 Metal1 pitches) in y. initialize_floorplan starts the rows at
# a multiple of the row height from the die's origin, so a core edge between two such multiples
# would move. The core is 210 sites (100.8 um) by 25 rows (94.5 um), and the platform's power
# ring needs about 20 um between core and die.
export DIE_AREA = 0 0 141.12 138.6
export CORE_AREA = 20.16 22.68 120.96 117.18
export MAKE_TRACKS = $(AVROW_ROOT)/block/dds/flow/make_tracks.tcl

# insertion of the avrow cells that the netlist does not place (the block's README has the table)
export TAPCELL_TCL = $(AVROW_ROOT)/block/dds/flow/tapcell.tcl
export POST_TAPCELL_TCL = $(AVROW_ROOT)/block/dds/flow/insert_spares.tcl
export PRE_GLOBAL_ROUTE_TCL = $(AVROW_ROOT)/block/dds/flow/pre_global_route.tcl
export AVROW_DECAP_MASTERS = av_decap_24 av_decap_12 av_decap_6

# fill after routing takes the kit's plain fill cells only: decap cells placed there can break
# rule M1.b against the wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow repairs the slow and the fast corner, each with the kit's Liberty and avrow's, which the
# platform's SLOW_LIB_FILES and FAST_LIB_FILES take from ADDITIONAL_SLOW_LIBS and
# ADDITIONAL_FAST_LIBS above. Without CORNERS it repairs the typical corner alone, and the fast
# corner's hold slack is whatever is left over. The hold margin is twice the 25 ps by which the
# flow's last slack differed from signoff's on a small block, whose extraction takes the kit's
# minimum RC at the fast corner.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# timing repair after the tree, with the SDC read again (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AVROW_ROOT)/block/dds/flow/post_cts.tcl
