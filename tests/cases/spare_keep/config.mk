# one spare with X and Y open, through synthesis and floorplan; the test sets SPARE_RTL and the hooks
export DESIGN_NAME = one_spare
export PLATFORM = ihp-sg13g2

AVROW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../../..)

export VERILOG_FILES = $(SPARE_RTL)
export SDC_FILE = $(AVROW_ROOT)/tests/cases/spare_keep/one_spare.sdc
export SYNTH_HDL_FRONTEND = slang

export ADDITIONAL_LEFS += $(foreach cell,av_tiehi av_tielo av_spare_x2n2,$(AVROW_ROOT)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS += $(AVROW_ROOT)/lib/avrow_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(AVROW_ROOT)/lib/avrow_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(AVROW_ROOT)/lib/avrow_fast_1p32V_m40C.lib

# the platform's power grid needs a core about 100 um wide
export DIE_AREA = 0 0 150 150
export CORE_AREA = 24.96 24.57 124.8 123.39
