# ---------------------------------------------------------------------------
# pdn.tcl
# Metal1 followpins with Metal4 and Metal5 straps
# ---------------------------------------------------------------------------

# ===========================================================================
# Global connections
# ===========================================================================
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# ===========================================================================
# Core grid
# ===========================================================================
# The rows start unflipped at the core's lower edge (VSS at the bottom),
# which is what the double-height rows assume, so followpins take the
# rows as they are and -flip_sites is not used.
define_pdn_grid -name core_grid -voltage_domains CORE -pins {Metal5}

add_pdn_stripe -grid core_grid -layer Metal1 -width 0.44 -followpins

# Metal4 straps run over the tap columns only, VDD and VSS in turn. Their
# via stacks down to the followpins then land inside thx_tap, because a
# double-height cell may cross its inner rail on Metal2, which pdngen does
# not keep clear of.
set core_left [[[ord::get_db_block] getCoreArea] xMin]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set tap_master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$tap_master == "NULL"} {
  error "pdn: no master $::env(TAP_CELL_NAME)"
}
set tap_half [expr {double([$tap_master getWidth]) / $dbu / 2}]
set columns {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] == $::env(TAP_CELL_NAME)} {
    lappend columns [[$inst getBBox] xMin]
  }
}
set strap_width 0.60
set index 0
foreach column [lsort -integer -unique $columns] {
  set tap_middle [expr {double($column - $core_left) / $dbu + $tap_half}]
  set net [expr {$index % 2 == 0 ? "VDD" : "VSS"}]
  add_pdn_stripe -grid core_grid -layer Metal4 -width $strap_width -nets $net -number_of_straps 1 \
    -offset [expr {$tap_middle - $strap_width / 2}] -pitch 10.0
  incr index
}
add_pdn_stripe -grid core_grid -layer Metal5 -width 1.60 -pitch 15.12 -offset 3.00

add_pdn_connect -grid core_grid -layers {Metal1 Metal4}
add_pdn_connect -grid core_grid -layers {Metal4 Metal5}
