export DESIGN_NAME = tx_logic
include $(FLOW_RUN)/config/common.mk

export ABC_CLOCK_PERIOD_IN_PS = 4000
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45

# The spare lane's 16-way multiplexer from any payload pin is timed within a few
# tenths of a ns, and routing moved its slack by up to 0.4 ns from the placement
# estimate, so timing is repaired again on the global routes.
export SKIP_INCREMENTAL_REPAIR = 0
