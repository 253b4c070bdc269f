# Stored states that give a net a value other than 0 or 1

[value_two]
keepapart = [["Y", "n1"]]
pairs = [{ twins = ["MP0", "MP1"], latch = "" }]

[[value_two.state]]
name = "inputs_high"
nets = { A = 1, B = 2 }

[value_true]
keepapart = [["Y", "n1"]]
pairs = [{ twins = ["MP0", "MP1"], latch = "" }]

[[value_true.state]]
name = "inputs_high"
nets = { A = 1, B = true }
