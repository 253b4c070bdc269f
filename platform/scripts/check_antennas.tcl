# ---------------------------------------------------------------------------
# check_antennas.tcl
# Routed nets against the kit's antenna ratios
# ---------------------------------------------------------------------------
# The library has no diode cell, so repair_antennas adds nothing and only
# the router's layer changes can clear a violation. What is left stops the
# flow with the nets named, because in a report alone it would pass.

# Pins that carry ANTENNADIFFAREA in the LEF files, as MACRO/PIN. OpenDB
# keeps the areas but offers no Tcl access to the diffusion ones.
proc thx_diffusion_pins {lefs} {
  set pins {}
  foreach lef $lefs {
    set file [open $lef]
    set macro ""
    set pin ""
    foreach line [split [read $file] "\n"] {
      if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
        set pin ""
      } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
      } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name == $pin} {
        set pin ""
      } elseif {$pin != "" && [regexp {^\s*ANTENNADIFFAREA\s} $line]} {
        lappend pins $macro/$pin
      }
    }
    close $file
  }
  return [lsort -unique $pins]
}

proc thx_check_antennas {report lefs} {
  set block [ord::get_db_block]
  if {$block == "NULL"} {
    error "antennas: no design loaded"
  }

  # Connected inputs: a gate area, or diffusion only (an input that drives
  # source and drain alone), or neither, which the checker would pass unseen
  set diffusion [thx_diffusion_pins $lefs]
  set gates 0
  set bare {}
  foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      if {[$mterm getSigType] != "SIGNAL" || [$mterm getIoType] != "INPUT" || [$iterm getNet] == "NULL"} {
        continue
      }
      set name "[[$inst getMaster] getName]/[$mterm getName]"
      if {[$mterm hasDefaultAntennaModel]} {
        incr gates
      } elseif {[lsearch -exact -sorted $diffusion $name] < 0} {
        lappend bare $name
      }
    }
  }
  if {[llength $bare] > 0} {
    error "antennas: no antenna area on [join [lsort -unique $bare] {, }], so their nets cannot be judged"
  }

  # Routes
  set unrouted {}
  set routed 0
  foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] != "SIGNAL"} {
      continue
    }
    if {[$net getWire] != "NULL"} {
      incr routed
    } elseif {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
      lappend unrouted [$net getName]
    }
  }
  if {[llength $unrouted] > 0} {
    error "antennas: [llength $unrouted] nets without a detailed route, for example [lindex [lsort $unrouted] 0]"
  }

  set violations [check_antennas -report_file $report]
  if {$violations > 0} {
    set nets {}
    set file [open $report]
    foreach line [split [read $file] "\n"] {
      if {[regexp {^Net: (\S+)} $line -> name]} {
        lappend nets $name
      }
    }
    close $file
    error "antennas: $violations nets over the kit's ratios and no diode cell to repair them: [join $nets {, }]"
  }
  puts "antennas: no violation on $routed routed nets, $gates inputs with gate areas"
}
