export DESIGN_NAME = dds
export PLATFORM = ihp-sg13g2

AVROW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../../..)

export VERILOG_FILES = $(AVROW_ROOT)/block/dds/rtl/dds.sv \
                       $(AVROW_ROOT)/block/dds/rtl/dds_reset_sync.sv
export SDC_FILE = $(AVROW_ROOT)/block/dds/flow/dds.sdc
export SYNTH_HDL_FRONTEND = slang

# avrow cells
AVROW_CELLS = av_tap av_tiehi av_tielo av_decap_12 av_spare_x2n2
export ADDITIONAL_LEFS += $(foreach cell,$(AVROW_CELLS),$(AVROW_ROOT)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS += $(AVROW_ROOT)/lib/avrow_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(AVROW_ROOT)/lib/avrow_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(AVROW_ROOT)/lib/avrow_fast_1p32V_m40C.lib
# no ADDITIONAL_GDS yet, because the cells' GDS is built into build/cells by make cells and is
# first needed when the layout is streamed out

# the spare's X and Y are logic functions in its Liberty, so ABC must be kept off it
export DONT_USE_CELLS += av_tap av_decap_12 av_spare_x2n2

# the platform's config is read after this file and sets the kit's tie cells with a plain
# assignment, so override is needed for avrow's to win
override export TIEHI_CELL_AND_PORT = av_tiehi L_HI
override export TIELO_CELL_AND_PORT = av_tielo L_LO
