# ---------------------------------------------------------------------------
# check_tap_fit.tcl
# Widest double-height cell against the tap column gap
# ---------------------------------------------------------------------------

proc thx_check_tap_fit {pitch_sites tap_name {double_site thx_core_double}} {
  if {![string is integer -strict $pitch_sites] || $pitch_sites <= 0} {
    error "tap fit: tap pitch '$pitch_sites' is not a whole number of sites"
  }
  set tap [[ord::get_db] findMaster $tap_name]
  if {$tap == "NULL"} {
    error "tap fit: no master $tap_name"
  }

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

  # Free span between two columns, in double-height sites
  set pitch [expr {$pitch_sites * [[$tap getSite] getWidth]}]
  set free [expr {$pitch - [$tap getWidth]}]
  set free_sites [expr {$free / $site_width}]
  set sites [expr {$widest / $site_width}]
  if {$widest > $free} {
    error "tap fit: $widest_name is $sites sites wide, but tap columns every $pitch_sites sites leave $free_sites"
  }
  puts "tap fit: $widest_name, the widest double-height cell at $sites sites, fits the $free_sites free sites"
  return $sites
}
