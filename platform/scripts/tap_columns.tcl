# ---------------------------------------------------------------------------
# tap_columns.tcl
# Tap columns aligned in every row, and row end caps
# ---------------------------------------------------------------------------
# OpenROAD's tapcell staggers taps between rows, which leaves no span free in
# both rows of a pair for a wide double-height cell, so the columns are
# placed here at the same x in every single-height row.

proc thx_place_tap_columns {tap_name pitch_sites} {
  if {![string is integer -strict $pitch_sites] || $pitch_sites <= 0} {
    error "tap columns: tap pitch '$pitch_sites' is not a whole number of sites"
  }
  set db [ord::get_db]
  set block [ord::get_db_block]
  set master [$db findMaster $tap_name]
  if {$master == "NULL"} {
    error "tap columns: no master $tap_name"
  }
  set tap_width [$master getWidth]

  # Core extent of the single-height rows
  set rows {}
  set left ""
  set right ""
  foreach row [$block getRows] {
    if {[[$row getSite] getName] != [[$master getSite] getName]} {
      continue
    }
    lappend rows $row
    set box [$row getBBox]
    if {$left == "" || [$box xMin] < $left} { set left [$box xMin] }
    if {$right == "" || [$box xMax] > $right} { set right [$box xMax] }
  }
  if {[llength $rows] == 0} {
    error "tap columns: no row of site [[$master getSite] getName]"
  }

  # Column positions, the same for every row
  set pitch [expr {$pitch_sites * [[$master getSite] getWidth]}]
  set end_cap [expr {$right - $tap_width}]
  set columns {}
  for {set x $left} {$x + $tap_width <= $end_cap} {incr x $pitch} {
    lappend columns $x
  }
  lappend columns $end_cap

  # One tap per column per row
  set placed 0
  foreach row $rows {
    set y [[$row getBBox] yMin]
    set index 0
    foreach x $columns {
      set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$index"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      incr index
      incr placed
    }
  }
  puts "tap columns: $placed taps in [llength $rows] rows, [llength $columns] columns every $pitch_sites sites"
  return $placed
}
