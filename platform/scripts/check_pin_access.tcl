# ---------------------------------------------------------------------------
# check_pin_access.tcl
# Router access to every signal pin of every cell
# ---------------------------------------------------------------------------

# Each cell with a signal pin is placed four times, in R0, MY, MX and R180,
# on the flow's tracks, with every signal pin on a net of its own, and the
# detailed router's pin access must find a point for each.  The tracks come
# from the platform's make_tracks.tcl, which reads PLACE_SITE.
proc thx_check_pin_access {make_tracks {site thx_core} {double_site thx_core_double}} {
  set db [ord::get_db]
  set masters {}
  foreach library [$db getLibs] {
    foreach master [$library getMasters] {
      if {[$master getSite] == "NULL"} {
        continue
      }
      set signals 0
      foreach mterm [$master getMTerms] {
        if {[lsearch {POWER GROUND} [$mterm getSigType]] < 0} {
          incr signals
        }
      }
      if {$signals > 0} {
        lappend masters $master
      }
    }
  }
  if {[llength $masters] == 0} {
    error "pin access: no cell with a signal pin"
  }

  # One slot of two sites more than the widest cell for each placement
  set dbu [$db getTech]
  set dbu [$dbu getDbUnitsPerMicron]
  set widest 0
  foreach master $masters {
    set widest [expr {max($widest, [$master getWidth])}]
  }
  set slot [expr {$widest + round(0.96 * $dbu)}]
  set row [expr {round(3.78 * $dbu)}]
  set width [expr {2 * [llength $masters] * $slot + $slot}]

  # Netlist of four instances a cell
  set chip [odb::dbChip_create $db [$db getTech]]
  set block [odb::dbBlock_create $chip thx_pin_access]
  $block setDefUnits $dbu
  # Build the die with odb::new_Rect. The class command odb::Rect reads its
  # first word as an object name and leaves an empty box, on which
  # make_tracks skips every layer.
  $block setDieArea [odb::new_Rect 0 0 $width [expr {9 * $row}]]
  set count 0
  set x $slot
  foreach master $masters {
    set placements [list R0 $x $row MY [expr {$x + $slot}] $row \
                         MX $x [expr {4 * $row}] R180 [expr {$x + $slot}] [expr {4 * $row}]]
    foreach {orient left bottom} $placements {
      set inst [odb::dbInst_create $block $master "[$master getName]_$orient"]
      $inst setOrient $orient
      $inst setLocation $left $bottom
      $inst setPlacementStatus PLACED
      foreach iterm [$inst getITerms] {
        if {[lsearch {POWER GROUND} [[$iterm getMTerm] getSigType]] >= 0} {
          continue
        }
        $iterm connect [odb::dbNet_create $block "net[incr count]"]
      }
    }
    set x [expr {$x + 2 * $slot}]
  }

  # Rows for the track origin
  set site_master ""
  foreach library [$db getLibs] {
    set found [$library findSite $site]
    if {$found != "NULL"} {
      set site_master $found
    }
  }
  if {$site_master == ""} {
    error "pin access: no site $site"
  }
  set sites [expr {($width - 2 * $slot) / [$site_master getWidth]}]
  for {set index 0} {$index < 7} {incr index} {
    set orient [expr {$index % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block "row$index" $site_master $slot [expr {($index + 1) * $row}] $orient HORIZONTAL \
      $sites [$site_master getWidth]
  }
  set ::env(PLACE_SITE) $site
  source $make_tracks

  if {[catch {pin_access} message]} {
    error "pin access: the router found no access point for a pin (see the DRT-0073 lines above): $message"
  }
  set pins $count
  puts "pin access: $pins signal pins of [llength $masters] cells in four orientations have access points"
  return $pins
}
