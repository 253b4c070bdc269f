# ---------------------------------------------------------------------------
# final_figures.tcl
# Counts, slacks and wire length of a routed database
# ---------------------------------------------------------------------------
proc fail { message } {
  puts stderr "final_figures.tcl: $message"
  exit 1
}

proc input { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    fail "$name is not set"
  }
  if { ![file isfile $::env($name)] } {
    fail "$name names no file: $::env($name)"
  }
  return $::env($name)
}

# Physical-only masters, by the rule of the flow's find_physical_only_masters
proc physical_only { master } {
  foreach pattern {COVER COVER_BUMP RING PAD_SPACER CORE_FEEDTHROUGH CORE_SPACER
                   CORE_ANTENNACELL CORE_WELLTAP ENDCAP*} {
    if { [string match $pattern [$master getType]] } {
      return 1
    }
  }
  if { [get_lib_cells -quiet */[$master getName]] != {} } {
    return 0
  }
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] ni {POWER GROUND} } {
      return 0
    }
  }
  return 1
}

set odb_file [input FIGURES_ODB]
set sdc_file [input FIGURES_SDC]
set tt_lib   [input FIGURES_TT_LIB]
set ss_lib   [input FIGURES_SS_LIB]
set rc_file  [input FIGURES_RC]

# Corners and design
define_corners tt ss
read_liberty -corner tt $tt_lib
read_liberty -corner ss $ss_lib
set_cmd_units -time ns

read_db $odb_file
set block [[[ord::get_db] getChip] getBlock]
if { $block == "NULL" } {
  fail "$odb_file holds no block"
}
read_sdc $sdc_file
if { [llength [all_clocks]] == 0 } {
  fail "$sdc_file defines no clock"
}
source $rc_file

# Parasitics as in the flow's final report
# The platform sets no RCX_RULES, so the flow's final report falls back to
# the global-routing estimate; a SPEF extraction here would not compare.
set_propagated_clock [all_clocks]
if { ![grt::have_routes] } {
  fail "$odb_file holds no global routes"
}
estimate_parasitics -global_routing

# Instances by master
set counts [dict create]
set kinds  [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name   [$master getName]
  if { ![dict exists $counts $name] } {
    dict set kinds $name [expr { [physical_only $master] ? "physical" : "logic" }]
  }
  dict incr counts $name
}
if { [dict size $counts] == 0 } {
  fail "$odb_file holds no instance"
}

# Worst setup slack per corner
# An unconstrained design reports a slack of about 1e30, which is no figure.
set slacks [dict create]
foreach corner {ss tt} {
  set slack [worst_slack -max -corner $corner]
  if { ![string is double -strict $slack] || abs($slack) >= 1e20 } {
    fail "no setup slack at corner $corner"
  }
  dict set slacks $corner $slack
}

# Routed wire length
# Sums the centre lines of the detailed-route path segments of every signal
# and clock net, from point to point along each path, as the router's own
# total does. Vias and patch rectangles add nothing, and special (power)
# wires are not read. One decoder serves every net, because deleting a
# decoder from Tcl aborts openroad with a double free.
set decoder [odb::dbWireDecoder]
set length  0
set routed  0
foreach net [$block getNets] {
  set wire [$net getWire]
  if { $wire == "NULL" } {
    continue
  }
  incr routed
  $decoder begin $wire
  set previous {}
  while { 1 } {
    set opcode [$decoder next]
    if { $opcode == $odb::dbWireDecoder_END_DECODE } {
      break
    }
    if { $opcode in [list $odb::dbWireDecoder_PATH $odb::dbWireDecoder_JUNCTION \
                          $odb::dbWireDecoder_SHORT $odb::dbWireDecoder_VWIRE] } {
      set previous {}
    } elseif { $opcode in [list $odb::dbWireDecoder_POINT $odb::dbWireDecoder_POINT_EXT] } {
      set point [lrange [$decoder getPoint] 0 1]
      if { $previous != {} } {
        set length [expr { $length + abs([lindex $point 0] - [lindex $previous 0])
                                   + abs([lindex $point 1] - [lindex $previous 1]) }]
      }
      set previous $point
    }
  }
}
if { $routed == 0 || $length == 0 } {
  fail "$odb_file holds no detailed-route wire"
}
set microns [expr { double($length) / [$block getDbUnitsPerMicron] }]

# Figures
foreach master [lsort [dict keys $counts]] {
  puts [format "final_figures cell %s %d %s" $master [dict get $counts $master] [dict get $kinds $master]]
}
foreach corner {ss tt} {
  puts [format "final_figures setup_ws %s %.4f" $corner [dict get $slacks $corner]]
}
puts [format "final_figures wire_length %.3f" $microns]
puts "final_figures end"
