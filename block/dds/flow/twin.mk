# The block of config.mk on the kit's cells alone, for make twin. Every setting comes from
# config.mk, and only what names an avrow cell or file is replaced below.
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# no avrow views
ADDITIONAL_LEFS =
ADDITIONAL_LIBS =
ADDITIONAL_TYP_LIBS =
ADDITIONAL_SLOW_LIBS =
ADDITIONAL_FAST_LIBS =
ADDITIONAL_GDS =

# kit's tie cells
override export TIEHI_CELL_AND_PORT = sg13g2_tiehi L_HI
override export TIELO_CELL_AND_PORT = sg13g2_tielo L_LO

# The platform's config is read after this file and sets TAPCELL_TCL with ?=, so the variable
# is removed here for the platform's cut_rows to apply. No spares or reserve ties follow it.
undefine TAPCELL_TCL
undefine POST_TAPCELL_TCL

# no antenna cells
undefine PRE_GLOBAL_ROUTE_TCL

# the kit's decaps after detailed routing, by the include's own hook (POST_DETAIL_ROUTE_TCL) and
# its rule against the wires, widest first, and the same plain fill after them
export AVROW_DECAP_MASTERS = sg13g2_decap_8 sg13g2_decap_4
