# ---------------------------------------------------------------------------
# garbled.toml
# Cell table whose latch names a pin that the LEF lacks
# ---------------------------------------------------------------------------

[thx_sdtlat_1]
latch = { enable = "G", data = "D1", together = ["D3"], output = "Q" }
drive = 0.5
