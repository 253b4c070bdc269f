# ---------------------------------------------------------------------------
# skip_cts.tcl
# Pass the placed design on without clock tree synthesis
# ---------------------------------------------------------------------------
# clock_tree_synthesis stops with RSZ-0110 when the library has no clock
# buffer, so the stage writes its results here and ends before CTS runs.
# Every clock net then stays a single unbuffered net.

orfs_write_db  $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
