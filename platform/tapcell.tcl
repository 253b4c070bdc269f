# ---------------------------------------------------------------------------
# tapcell.tcl
# Tap columns, row end caps and the tap fit check
# ---------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/scripts/tap_columns.tcl
source $::env(PLATFORM_DIR)/scripts/check_tap_fit.tcl

thx_check_tap_fit $::env(TAP_PITCH_SITES) $::env(TAP_CELL_NAME)
thx_place_tap_columns $::env(TAP_CELL_NAME) $::env(TAP_PITCH_SITES)
