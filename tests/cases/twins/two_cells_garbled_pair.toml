# two_cells.toml with a pair of trial_nand3 that names one twin only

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
  { twins = ["MLA_N0"], latch = "M" },
]

[[trial_nand3.state]]
name = "middle_on"
nets = { A = 0, B = 1, C = 0 }
