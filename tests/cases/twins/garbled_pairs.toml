# Pairs that the definition reader must refuse, one table each

[one_twin]
keepapart = [["M_A", "M_B"]]
pairs = [{ twins = ["MM_1_1"], latch = "MM_" }]

[[one_twin.state]]
name = "master_stored_0"
nets = { M_A = 0, M_B = 0, M_QN1 = 1, M_QN2 = 1 }

[no_latch]
keepapart = [["M_A", "M_B"]]
pairs = [{ twins = ["MM_1_1", "MM_2_1"] }]

[[no_latch.state]]
name = "master_stored_0"
nets = { M_A = 0, M_B = 0, M_QN1 = 1, M_QN2 = 1 }

[same_twin]
keepapart = [["M_A", "M_B"]]
pairs = [{ twins = ["MM_1_1", "mm_1_1"], latch = "MM_" }]

[[same_twin.state]]
name = "master_stored_0"
nets = { M_A = 0, M_B = 0, M_QN1 = 1, M_QN2 = 1 }
