# ---------------------------------------------------------------------------
# thx_cfgreg16.sdc
# Timing constraints of thx_cfgreg16
# ---------------------------------------------------------------------------
# update opens the latches, so it is the clock; the data and outputs are
# timed against it.

create_clock -name update -period 50.0 [get_ports update]

set_input_delay  10.0 -clock update [get_ports d*]
set_output_delay 10.0 -clock update [all_outputs]
