# ---------------------------------------------------------------------------
# pre_fillcell.tcl
# Antenna check of the routed block
# ---------------------------------------------------------------------------
# It runs on the database that detailed routing wrote, so a stop here still
# leaves 5_2_route.odb to be inspected.

source $::env(PLATFORM_DIR)/scripts/check_antennas.tcl

thx_check_antennas $::env(REPORTS_DIR)/antennas.log [concat $::env(SC_LEF) $::env(ADDITIONAL_LEFS)]
