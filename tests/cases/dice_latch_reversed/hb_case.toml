# the pairs of dice_latch, in the other order and each turned round

kind = "logic"
storage = ["A0", "A1", "A2", "A3"]
sensitive_pairs = [["A3", "A1"], ["A2", "A0"]]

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
