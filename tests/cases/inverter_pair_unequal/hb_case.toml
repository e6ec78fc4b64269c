# two inverters of unequal widths, which never share a diffusion
kind = "logic"

[pins]
A = { direction = "input" }
Y = { direction = "output", function = "A" }

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]

[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]
