# a DICE latch: each node has its pMOS gated by the node before and its nMOS by the node after

kind = "logic"
storage = ["A0", "A1", "A2", "A3"]
sensitive_pairs = [["A0", "A2"], ["A1", "A3"]]

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]

[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]

[[stack]]
nmos = ["XN2"]
pmos = ["XP2"]

[[stack]]
nmos = ["XN3"]
pmos = ["XP3"]
