# ---------------------------------------------------------------------------
# make_tracks.tcl
# Routing tracks on the cells' pin grid
# ---------------------------------------------------------------------------
# Pin access points lie on x = 0.48 n and y = 0.84 + 0.42 k inside a cell,
# and a row is 3.78 um (nine pitches) high, so tracks that start from the
# first row's origin meet the pins in rows of either orientation.

set block    [ord::get_db_block]
set die      [$block getDieArea]
set dbu      [$block getDbUnitsPerMicron]
set x_pitch  [expr {round(0.48 * $dbu)}]
set y_pitch  [expr {round(0.42 * $dbu)}]

# Origin of the single-height rows
set row_x ""
set row_y ""
foreach row [$block getRows] {
  if {[[$row getSite] getName] != $::env(PLACE_SITE)} {
    continue
  }
  set box [$row getBBox]
  if {$row_x == "" || [$box xMin] < $row_x} { set row_x [$box xMin] }
  if {$row_y == "" || [$box yMin] < $row_y} { set row_y [$box yMin] }
}
if {$row_x == ""} {
  error "make_tracks: no row of site $::env(PLACE_SITE)"
}

set x_offset [expr {double(($row_x - [$die xMin]) % $x_pitch) / $dbu}]
set y_offset [expr {double(($row_y - [$die yMin]) % $y_pitch) / $dbu}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
