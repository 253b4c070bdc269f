# ---------------------------------------------------------------------------
# not_centred.toml
# Edge case: 50% point away from time zero
# ---------------------------------------------------------------------------
time  = [-0.5, 0.0, 0.1, 0.6, 1.0]
share = [0.0, 0.2, 0.5, 0.8, 1.0]
