kind = "logic"

# the order in which the placer before the routing room placed the flop at 9.6 um
ordered = true
storage = ["X", "XF", "OUT", "OF"]

[pins]
D = { direction = "input" }
CLK = { direction = "input" }
Q = { direction = "output", function = "IQ" }

[ff]
state = "IQ"
next_state = "D"
clocked_on = "CLK"

[[stack]]
nmos = ["XNQ"]
pmos = ["XPQ"]

[[stack]]
nmos = ["XNOF"]
pmos = ["XPOF"]

[[stack]]
nmos = ["XN4C", "XN4D"]
pmos = ["XP4C", "XP4D"]

[[stack]]
nmos = ["XNC1"]
pmos = ["XPC1"]

[[stack]]
nmos = ["XNC0"]
pmos = ["XPC0"]

[[stack]]
nmos = ["XN2C", "XN2D"]
pmos = ["XP2C", "XP2D"]

[[stack]]
nmos = ["XN1C", "XN1D"]
pmos = ["XP1C", "XP1D"]

[[stack]]
nmos = ["XN3C", "XN3D"]
pmos = ["XP3C", "XP3D"]

[[stack]]
nmos = ["XNXF"]
pmos = ["XPXF"]
