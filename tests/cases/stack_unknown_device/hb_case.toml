kind = "logic"

[pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A" }

[[stack]]
nmos = ["XN9"]
pmos = ["XP0"]
