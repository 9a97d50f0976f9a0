export DESIGN_NAME = rx_logic
include $(FLOW_RUN)/config/common.mk

export ABC_CLOCK_PERIOD_IN_PS = 4000
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
