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
# if it could change at the edge itself, and RST_N and POK are timed like TDI.
set_input_delay -max [expr {$clk_period * 0.5}] -clock tck [get_ports {tdi rst_n pok}]
set_input_delay -min 0.0                        -clock tck [get_ports {tdi rst_n pok}]

# The benches drive TCK, TDI and RST_N from 1 kOhm into 10 pF. The kit's
# Liberty measures slew from 20 to 80%, which is 1.39 RC for that edge.
# POK comes from the down shifter, with edges of a few ns to 20 ns.
set pin_rc 10.0
set_input_transition [expr {$pin_rc * log(4.0)}] [get_ports {tck tdi rst_n}]
set_input_transition -min 2.0  [get_ports pok]
set_input_transition -max 20.0 [get_ports pok]

set_output_delay 0.0 -clock tck [get_ports {sel_rep sel_set sel_gate}]
set_load 0.02 [get_ports {sel_rep sel_set sel_gate}]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
