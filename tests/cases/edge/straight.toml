# ---------------------------------------------------------------------------
# straight.toml
# Edge case: a straight ramp from rail to rail
# ---------------------------------------------------------------------------
time  = [-0.8333333, -0.5, 0.0, 0.5, 0.8333333]
share = [0.0, 0.2, 0.5, 0.8, 1.0]
