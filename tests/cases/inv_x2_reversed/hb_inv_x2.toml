# hb_inv_x2 with its two stacks listed in the other order

kind = "logic"

[pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A" }

# one finger of each device a stack, the template's widest
[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]
