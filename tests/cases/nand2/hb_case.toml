kind = "logic"

[pins]
A = { direction = "input" }
B = { direction = "input" }
Y = { direction = "output", function = "!(A*B)" }

[[stack]]
nmos = ["XN0", "XN1"]
pmos = ["XP0", "XP1"]
