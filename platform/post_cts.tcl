# ---------------------------------------------------------------------------
# post_cts.tcl
# Fanout limit of the design restored
# ---------------------------------------------------------------------------
# SDC has no command that removes a fanout limit, so the value from before
# the clock tree is set again, 1e30 where there was none.

if { ![info exists ::thx_fanout_before] } {
  error "post cts: no fanout limit kept from before the clock tree; pre_cts.tcl did not run"
}
set_max_fanout $::thx_fanout_before [current_design]
puts "post cts: fanout limit [sta::max_fanout_check_limit]"
