# ---------------------------------------------------------------------------
# tapcell.tcl
# Tap columns, row end caps and the tap fit check
# ---------------------------------------------------------------------------

source block/scripts/tap_columns.tcl
source block/scripts/check_tap_fit.tcl

thx_check_tap_fit 63 2
thx_place_tap_columns thx_tap 63
