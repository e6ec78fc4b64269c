kind = "logic"

[pins]
A = { direction = "input" }
B = { direction = "input" }
Y = { direction = "output", function = "!A" }
Z = { direction = "output", function = "A" }

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]

[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]
