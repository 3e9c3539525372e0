# ==============================================================================
# clock_only.sdc -- a clock and no port budget, so no path is timed
# ==============================================================================

create_clock -name clk -period 5.0 [get_ports clk]
