# The trial NAND2 and NAND3 of nand2.toml and nand3_one_latch.toml in one
# file, for runs that measure both cells.

[trial_nand2]
keepapart = [["Y", "n1"]]

pairs = [
  { twins = ["MP0", "MP1"], latch = "" },
  { twins = ["MN0", "MN1"], latch = "" },
]

[[trial_nand2.state]]
name = "inputs_high"
nets = { A = 1, B = 1 }

[[trial_nand2.state]]
name = "inputs_low"
nets = { A = 0, B = 0 }

[trial_nand3]
keepapart = [["Y", "n2"]]

pairs = [
  { twins = ["MLA_N0", "MLA_N2"], latch = "M" },
]

[[trial_nand3.state]]
name = "middle_on"
nets = { A = 0, B = 1, C = 0 }
