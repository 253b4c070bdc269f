# ---------------------------------------------------------------------------
# pre_cts.tcl
# Leaf fanout limit of the clock tree
# ---------------------------------------------------------------------------
# TritonCTS takes the design's fanout limit as the most sinks of a leaf
# buffer. A limit of the design's own is kept where it is tighter. The flow
# sources this file inside a procedure, so the limit of before is kept in a
# global for post_cts.tcl.

if { ![string is integer -strict $::env(THOXGRID_CTS_FANOUT)] || $::env(THOXGRID_CTS_FANOUT) < 1 } {
  error "pre cts: THOXGRID_CTS_FANOUT must be a whole number above 0, not '$::env(THOXGRID_CTS_FANOUT)'"
}

set ::thx_fanout_before [sta::max_fanout_check_limit]
if { $::env(THOXGRID_CTS_FANOUT) < $::thx_fanout_before } {
  set_max_fanout $::env(THOXGRID_CTS_FANOUT) [current_design]
  puts "pre cts: leaf fanout limit $::env(THOXGRID_CTS_FANOUT)"
}
