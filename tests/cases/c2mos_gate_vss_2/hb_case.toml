kind = "logic"
storage = ["X", "XF", "OUT", "OF"]
ordered = true

[pins]
D = { direction = "input" }
CLK = { direction = "input" }
Q = { direction = "output", function = "IQ" }

[ff]
state = "IQ"
next_state = "D"
clocked_on = "CLK"

# output inverter
[[stack]]
nmos = ["XNQ"]
pmos = ["XPQ"]

# slave forward inverter and clocked feedback
[[stack]]
nmos = ["XNOF"]
pmos = ["XPOF"]

[[stack]]
nmos = ["XN4C", "XN4D"]
pmos = ["XP4C", "XP4D"]
space_after = 1

# clock phase inverters, CLKI and CLKB
[[stack]]
nmos = ["XNC1"]
pmos = ["XPC1"]

[[stack]]
nmos = ["XNC0"]
pmos = ["XPC0"]

# slave clocked inverter I2, X to OUT while CLK is high
[[stack]]
nmos = ["XN2C", "XN2D"]
pmos = ["XP2C", "XP2D"]
space_after = 1

# master clocked inverter I1, D to X while CLK is low
[[stack]]
nmos = ["XN1C", "XN1D"]
pmos = ["XP1C", "XP1D"]

# master clocked feedback and forward inverter
[[stack]]
nmos = ["XN3C", "XN3D"]
pmos = ["XP3C", "XP3D"]

[[stack]]
nmos = ["XNXF"]
pmos = ["XPXF"]
