export DESIGN_NAME = far_top

# abc reads the period from the SDC only when it is a plain number
export ABC_CLOCK_PERIOD_IN_PS = 3200

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
