# Made-up twins of the trial NAND2, whose four gates sit in a 2 by 2 grid, so
# no device can lie between two others.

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
