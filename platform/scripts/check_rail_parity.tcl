# ---------------------------------------------------------------------------
# check_rail_parity.tcl
# Double-height cells on rails of their own nets
# ---------------------------------------------------------------------------
# Neither check_placement nor detailed_route notices a double-height cell
# on a row pair whose rails are swapped, so every supply pin of such a cell
# is compared with the Metal1 followpins under it.

proc thx_pin_box {inst box} {
  set master [$inst getMaster]
  set width [$master getWidth]
  set height [$master getHeight]
  set placed [$inst getBBox]
  set x0 [$box xMin]
  set y0 [$box yMin]
  set x1 [$box xMax]
  set y1 [$box yMax]
  switch [$inst getOrient] {
    R0   { }
    MX   { lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1 }
    MY   { lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1 }
    R180 {
      lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
      lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
    }
    default { error "rail parity: [$inst getName] has orientation [$inst getOrient]" }
  }
  set dx [$placed xMin]
  set dy [$placed yMin]
  return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc thx_check_rail_parity {{double_site thx_core_double} {layer Metal1}} {
  set block [ord::get_db_block]

  # Followpins
  set rails {}
  foreach net [$block getNets] {
    if {![$net isSpecial]} { continue }
    foreach swire [$net getSWires] {
      foreach wire [$swire getWires] {
        if {[$wire isVia] || [[$wire getTechLayer] getName] != $layer} { continue }
        lappend rails [list [$net getName] [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]
      }
    }
  }

  set checked 0
  set faults 0
  foreach inst [$block getInsts] {
    set site [[$inst getMaster] getSite]
    if {$site == "NULL" || [$site getName] != $double_site} { continue }
    incr checked
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      if {[lsearch {POWER GROUND} [$mterm getSigType]] < 0} { continue }
      set expected [$mterm getName]
      if {[$iterm getNet] != "NULL"} { set expected [[$iterm getNet] getName] }

      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          if {[$box getTechLayer] == "NULL" || [[$box getTechLayer] getName] != $layer} { continue }
          lassign [thx_pin_box $inst $box] x0 y0 x1 y1
          set under {}
          foreach rail $rails {
            lassign $rail net rx0 ry0 rx1 ry1
            if {$rx0 < $x1 && $rx1 > $x0 && $ry0 < $y1 && $ry1 > $y0} {
              lappend under $net
            }
          }
          set under [lsort -unique $under]
          if {$under != [list $expected]} {
            incr faults
            puts "rail parity: [$inst getName] pin [$mterm getName] at y [expr {($y0 + $y1) / 2}] lies on \{$under\}, not $expected"
          }
        }
      }
    }
  }
  if {$faults > 0} {
    error "rail parity: $faults supply pins of double-height cells on the wrong rail"
  }
  puts "rail parity: $checked double-height instances on rails of their own nets"
  return $checked
}
