# ---------------------------------------------------------------------------
# thx_cfgreg16.sdc
# Timing constraints of thx_cfgreg16
# ---------------------------------------------------------------------------
# The block has no clock pin yet. A virtual clock times every path from an
# input port to an output port.

create_clock -name vclk -period 50.0

set_input_delay  10.0 -clock vclk [all_inputs]
set_output_delay 10.0 -clock vclk [all_outputs]
