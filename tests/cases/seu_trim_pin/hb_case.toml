kind = "logic"
storage = ["X"]

[pins]
D = { direction = "input" }
CLK = { direction = "input" }
CB = { direction = "input" }
Q = { direction = "output", function = "IQ" }

[ff]
state = "IQ"
next_state = "D"
clocked_on = "CLK"

[[stack]]
nmos = ["XNC0"]
pmos = ["XPC0"]

[[stack]]
nmos = ["XNW"]
pmos = ["XPW"]

[[stack]]
nmos = ["XNQ"]
pmos = ["XPQ"]
