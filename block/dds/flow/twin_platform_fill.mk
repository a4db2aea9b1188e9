# The kit-only twin of twin.mk with the platform's own fill after routing, for make twinfill: no
# decap hook, and FILL_CELLS as the platform's config sets it, with sg13g2_decap_4 and
# sg13g2_decap_8, so that the flow's filler placement puts decaps with no check against the wires.
include $(dir $(lastword $(MAKEFILE_LIST)))twin.mk

undefine POST_DETAIL_ROUTE_TCL
undefine FILL_CELLS
