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
add_pdn_stripe -grid core_grid -layer Metal4 -width 1.60 -pitch 20.16 -offset 4.80
add_pdn_stripe -grid core_grid -layer Metal5 -width 1.60 -pitch 15.12 -offset 3.00

add_pdn_connect -grid core_grid -layers {Metal1 Metal4}
add_pdn_connect -grid core_grid -layers {Metal4 Metal5}
