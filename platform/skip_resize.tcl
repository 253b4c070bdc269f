# ---------------------------------------------------------------------------
# skip_resize.tcl
# Pass the placed design on without resizing
# ---------------------------------------------------------------------------
# repair_design stops with RSZ-0022 when the library has no buffer, and ORFS
# has no switch for this step, so its result is written here and the stage
# ends before the resizer runs.

orfs_write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
exit
