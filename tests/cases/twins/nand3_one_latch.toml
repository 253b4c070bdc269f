# Made-up twins of the trial NAND3. The series stack puts MLB_N1 between
# MLA_N0 and MLA_N2, and the prefix M takes every device as a separator.

[trial_nand3]
keepapart = [["Y", "n2"]]

pairs = [
  { twins = ["MLA_N0", "MLA_N2"], latch = "M" },
]

[[trial_nand3.state]]
name = "middle_on"
nets = { A = 0, B = 1, C = 0 }
