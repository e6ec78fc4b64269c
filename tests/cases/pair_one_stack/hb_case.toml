# Y and S0 are neighbouring diffusions of one nMOS chain, one gate apart

kind = "logic"
sensitive_pairs = [["Y", "S0"]]

[pins]
A = { direction = "input" }
B = { direction = "input" }
Y = { direction = "output", function = "!(A*B)" }

[[stack]]
nmos = ["XN0", "XN1"]
pmos = ["XP0", "XP1"]
