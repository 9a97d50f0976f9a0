export DESIGN_NAME = rx_logic
include $(FLOW_RUN)/config/common.mk

export ABC_CLOCK_PERIOD_IN_PS = 4000
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
# The right edge's met3 pins stood 0.3 um from the via stacks of the last met4 strap
# with the platform's 1 um margin, and left 29 spacing faults that the router never cleared.
export CORE_MARGIN = 4

# The staged sequencer leaves no path that is missed by far, so the flow can repair
# timing again on the global routes, which took up to 0.75 ns from the placement's
# estimate on clk_word.
export SKIP_INCREMENTAL_REPAIR = 0
