kind = "logic"

[pins]
A = "input"
Y = { direction = "output", function = "!A" }

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]
