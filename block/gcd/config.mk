# The flow's own gcd design, read from FLOW_HOME and not copied. The include is its one avrow line.
# It comes first here only because it finds the avrow checkout from its own path. gcd's
# config.mk sets none of the variables that the include sets.
include $(dir $(lastword $(MAKEFILE_LIST)))../../flow/avrow.mk
include $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk
