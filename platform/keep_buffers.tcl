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

# A synthesised design leaves THOXGRID_KEEP_BUFFERS at 0, and placement
# may then remove the buffers that synthesis added.
if {[info exists ::env(THOXGRID_KEEP_BUFFERS)] && $::env(THOXGRID_KEEP_BUFFERS) == 1} {
  set kept 0
  foreach inst [get_cells *] {
    if {[get_property [get_lib_cells -of_objects $inst] is_buffer]} {
      set_dont_touch $inst
      incr kept
    }
  }
  puts "keep buffers: $kept buffers of the netlist set dont_touch"
} else {
  puts "keep buffers: THOXGRID_KEEP_BUFFERS is not 1, no buffer kept"
}
