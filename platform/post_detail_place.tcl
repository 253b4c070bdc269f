# ---------------------------------------------------------------------------
# post_detail_place.tcl
# Rail parity of double-height cells after detailed placement
# ---------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/scripts/check_rail_parity.tcl

thx_check_rail_parity
