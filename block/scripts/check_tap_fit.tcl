# ---------------------------------------------------------------------------
# check_tap_fit.tcl
# Widest double-height cell against the tap column gap
# ---------------------------------------------------------------------------

proc thx_check_tap_fit {pitch_sites tap_sites {double_site thx_core_double}} {
  set widest 0
  set widest_name ""
  set site_width 0
  foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
      set site [$master getSite]
      if {$site == "NULL" || [$site getName] != $double_site} {
        continue
      }
      set site_width [$site getWidth]
      if {[$master getWidth] > $widest} {
        set widest [$master getWidth]
        set widest_name [$master getName]
      }
    }
  }
  if {$widest_name == ""} {
    puts "tap fit: no cell of site $double_site, nothing to fit"
    return 0
  }

  set free [expr {($pitch_sites - $tap_sites) * $site_width}]
  set sites [expr {$widest / $site_width}]
  if {$widest > $free} {
    error "tap fit: $widest_name is $sites sites wide, but tap columns every $pitch_sites sites leave [expr {$pitch_sites - $tap_sites}]"
  }
  puts "tap fit: $widest_name, the widest double-height cell at $sites sites, fits the [expr {$pitch_sites - $tap_sites}] free sites"
  return $sites
}
