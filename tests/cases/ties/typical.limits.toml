# ---------------------------------------------------------------------------
# typical.limits.toml
# Limits file with the typical corner alone
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 25
