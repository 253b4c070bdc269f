# ---------------------------------------------------------------------------
# thx_cfgreg16.sdc
# Timing constraints of thx_cfgreg16
# ---------------------------------------------------------------------------

# Clocks
create_clock -name shift_clk -period 50.0 [get_ports shift_clk]

# update is timed as a clock of the same period that rises half a period
# after shift_clk and falls with its next rising edge. The latches then
# close on the edge that launches new chain data, which is stricter than
# the register's use, where update pulses only while shift_clk is idle.
create_clock -name update -period 50.0 -waveform {25.0 50.0} [get_ports update]

# Serial port and controls
set_input_delay  10.0 -clock shift_clk [get_ports {shift_in capture cs_n}]
set_output_delay 10.0 -clock shift_clk [get_ports shift_out]

# Configuration outputs
set_output_delay 10.0 -clock update [get_ports {cfg[*] cfg_n[*]}]
