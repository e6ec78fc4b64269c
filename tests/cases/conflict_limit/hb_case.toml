kind = "logic"

# seven stacks: a width or cut limit of 0 or 1 conflicts stops CP-SAT before OPTIMAL

[pins]
A = { direction = "input" }
B = { direction = "input" }
Y = { direction = "output" }

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]

[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]

[[stack]]
nmos = ["XN2", "XN3"]
pmos = ["XP2", "XP3"]

[[stack]]
nmos = ["XN4"]
pmos = ["XP4"]

[[stack]]
nmos = ["XN5", "XN6"]
pmos = ["XP5", "XP6"]

[[stack]]
nmos = ["XN7"]
pmos = ["XP7"]

[[stack]]
nmos = ["XN8"]
pmos = ["XP8"]
