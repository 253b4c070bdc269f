# ---------------------------------------------------------------------------
# keep_buffers.tcl
# Buffers of the structural netlist kept through the flow
# ---------------------------------------------------------------------------
# Timing-driven global placement starts with remove_buffers, which takes out
# every buffer that synthesis would have added. A thoxgrid netlist is
# structural and not synthesised, so its buffers are wanted and are set
# dont_touch here. This must
# not happen before the power grid, because global_connect leaves the
# supply pins of a dont_touch instance unconnected.

set kept 0
foreach inst [get_cells *] {
  if {[get_property [get_lib_cells -of_objects $inst] is_buffer]} {
    set_dont_touch $inst
    incr kept
  }
}
puts "keep buffers: $kept buffers of the netlist set dont_touch"
