# ---------------------------------------------------------------------------
# garbled.toml
# Cell table whose flip-flop names a pin that the LEF lacks
# ---------------------------------------------------------------------------

[thx_sdtdff_1]
flipflop = { clock = "CLK", edge = "rising", data = "D3", output = "Q" }
drive    = 0.5
