export DESIGN_NAME = tx_logic
include $(FLOW_RUN)/config/common.mk

export ABC_CLOCK_PERIOD_IN_PS = 4000
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
