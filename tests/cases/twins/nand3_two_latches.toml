# The twins of nand3_one_latch.toml in latch MLA_, so that MLB_N1, which
# belongs to latch MLB_, can not separate them.

[trial_nand3]
keepapart = [["Y", "n2"]]

pairs = [
  { twins = ["MLA_N0", "MLA_N2"], latch = "MLA_" },
]

[[trial_nand3.state]]
name = "middle_on"
nets = { A = 0, B = 1, C = 0 }
