# avrow for the OpenROAD flow scripts. Include it at the end of a design's config.mk:
#   include /path/to/avrow/flow/avrow.mk
# The cells' views come from the checkout that holds this file, after `make` there.

AVROW_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AVROW_ROOT := $(abspath $(AVROW_FLOW)/..)

# design settings
export AVROW_TAP_DISTANCE ?= 20
export AVROW_SPARES ?= 4
export AVROW_INPUT_ANTENNAS ?= 1
export AVROW_DECAP_MASTERS ?= av_decap_24 av_decap_12 av_decap_6 sg13g2_decap_4

# views
AVROW_CELLS = av_tap av_tiehi av_tielo av_decap_6 av_decap_12 av_decap_24 av_antenna_2 av_spare_x2n2
AVROW_GDS_DIR ?= $(AVROW_ROOT)/build/cells
AVROW_LEFS = $(foreach cell,$(AVROW_CELLS),$(AVROW_ROOT)/lef/$(cell).lef)
AVROW_GDS = $(foreach cell,$(AVROW_CELLS),$(AVROW_GDS_DIR)/$(cell).gds)
AVROW_TYP_LIB = $(AVROW_ROOT)/lib/avrow_typ_1p20V_25C.lib
AVROW_SLOW_LIB = $(AVROW_ROOT)/lib/avrow_slow_1p08V_125C.lib
AVROW_FAST_LIB = $(AVROW_ROOT)/lib/avrow_fast_1p32V_m40C.lib
export ADDITIONAL_LEFS += $(AVROW_LEFS)
export ADDITIONAL_GDS += $(AVROW_GDS)
export ADDITIONAL_TYP_LIBS += $(AVROW_TYP_LIB)
export ADDITIONAL_SLOW_LIBS += $(AVROW_SLOW_LIB)
export ADDITIONAL_FAST_LIBS += $(AVROW_FAST_LIB)

# A missing view would otherwise surface deep in the flow, a Liberty file at synthesis and a GDS
# only at the merge after routing, so every one is looked for here, before any step.
AVROW_MISSING := $(strip $(foreach view,$(AVROW_LEFS) $(AVROW_GDS) $(AVROW_TYP_LIB) $(AVROW_SLOW_LIB) $(AVROW_FAST_LIB),$(if $(wildcard $(view)),,$(view))))
ifneq ($(AVROW_MISSING),)
$(error avrow: $(firstword $(AVROW_MISSING)) is missing$(if $(word 2,$(AVROW_MISSING)), (and $(words $(wordlist 2,$(words $(AVROW_MISSING)),$(AVROW_MISSING))) more of avrow's views)); run make in the avrow checkout $(AVROW_ROOT) first)
endif

# The platform's config is read after the design's and sets the kit's tie cells with a plain
# assignment, so override is needed for avrow's to win.
override export TIEHI_CELL_AND_PORT = av_tiehi L_HI
override export TIELO_CELL_AND_PORT = av_tielo L_LO

# tracks on the cells' pin grid
export MAKE_TRACKS = $(AVROW_FLOW)/make_tracks.tcl

# insertion hooks
export TAPCELL_TCL = $(AVROW_FLOW)/tapcell.tcl
export POST_TAPCELL_TCL = $(AVROW_FLOW)/insert_spares.tcl
export PRE_GLOBAL_ROUTE_TCL = $(AVROW_FLOW)/pre_global_route.tcl
export POST_DETAIL_ROUTE_TCL = $(AVROW_FLOW)/fill_decaps.tcl

# The decaps go in after detailed routing (fill_decaps.tcl), where each is checked against the
# wires, and the flow's own fill after them takes the kit's plain fill cells only, because its
# filler placement puts decaps with no check against the wires, where their Metal1 can break
# rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
