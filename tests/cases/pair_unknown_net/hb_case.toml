kind = "logic"
sensitive_pairs = [["X", "Q"]]

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]

[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]
