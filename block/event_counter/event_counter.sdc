# ---------------------------------------------------------------------------
# event_counter.sdc
# Constraints of the event counter
# ---------------------------------------------------------------------------
# A 50 MHz slow-control clock, with a fifth of the period for the ports.
set clock_period 20.0
set port_share   0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_input_delay  [expr {$clock_period * $port_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $port_share}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
