# ----------------------------------------------------------------------------
# valsink_tmc.sdc    Timing constraints of the test-mode controller
# ----------------------------------------------------------------------------
current_design valsink_tmc

# ============================================================================
# Clock
# ============================================================================
# TCK is timed at 10 MHz, ten times the tester's 1 MHz, for margin.
set clk_period 100.0
create_clock -name tck -period $clk_period [get_ports tck]

# ============================================================================
# Inputs and outputs
# ============================================================================
# TDI changes half a period ahead of each rising TCK edge. Hold is checked as
# if it could change at the edge itself, and RST_N is timed like TDI.
set_input_delay -max [expr {$clk_period * 0.5}] -clock tck [get_ports {tdi rst_n}]
set_input_delay -min 0.0                        -clock tck [get_ports {tdi rst_n}]
set_input_transition 2.0 [get_ports {tck tdi rst_n}]

set_output_delay 0.0 -clock tck [get_ports {sel_rep sel_set sel_gate}]
set_load 0.02 [get_ports {sel_rep sel_set sel_gate}]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
