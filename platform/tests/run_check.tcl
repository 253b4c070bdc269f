# ---------------------------------------------------------------------------
# run_check.tcl
# One platform check on a test database
# ---------------------------------------------------------------------------
# THX_LEFS, THX_DEF, THX_CHECK, THX_REPORT, TAP_CELL_NAME and TAP_PITCH_SITES
# come from the environment.

set scripts [file join [file dirname [info script]] .. scripts]
source [file join $scripts tap_columns.tcl]
source [file join $scripts check_tap_fit.tcl]
source [file join $scripts check_rail_parity.tcl]
source [file join $scripts check_antennas.tcl]
source [file join $scripts check_pin_access.tcl]

foreach lef [split $::env(THX_LEFS) ":"] {
  read_lef $lef
}
if {[info exists ::env(THX_DEF)] && $::env(THX_DEF) != ""} {
  read_def $::env(THX_DEF)
}

switch $::env(THX_CHECK) {
  parity   { thx_check_rail_parity }
  fit      { thx_check_tap_fit $::env(TAP_PITCH_SITES) $::env(TAP_CELL_NAME) }
  antennas { thx_check_antennas $::env(THX_REPORT) [split $::env(THX_LEFS) ":"] }
  access {
    thx_check_pin_access [file join [file dirname [info script]] .. make_tracks.tcl]
    set block [ord::get_db_block]
    set die [$block getDieArea]
    puts "die [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
    foreach grid [$block getTrackGrids] {
      puts "tracks [[$grid getTechLayer] getName]"
    }
    foreach inst [$block getInsts] {
      set box [$inst getBBox]
      puts "placed [$inst getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] [$inst getOrient]"
    }
    foreach row [$block getRows] {
      set box [$row getBBox]
      puts "row [$row getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] [$row getOrient]"
    }
  }
  columns {
    thx_place_tap_columns $::env(TAP_CELL_NAME) $::env(TAP_PITCH_SITES)
    foreach inst [[ord::get_db_block] getInsts] {
      puts "placed [$inst getName] [[$inst getBBox] xMin] [[$inst getBBox] yMin] [$inst getOrient]"
    }
  }
  default { error "unknown check $::env(THX_CHECK)" }
}
puts "check passed"
