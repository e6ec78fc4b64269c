kind = "logic"

# the stacks keep the order listed here: master latch, clock inverters, slave latch, guard gate and output
ordered = true
tap_columns = true
storage = ["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"]
sensitive_pairs = [["A0", "A2"], ["A1", "A3"], ["B0", "B2"], ["B1", "B3"]]

# clock devices that conduct while their latch holds, so that the diffusion behind each counts as its node's (HR.1)
hold_devices = ["XNS0C", "XPS0C", "XNS2C", "XPS2C", "XNT0C", "XPT0C", "XNT2C", "XPT2C"]

[pins]
D = { direction = "input" }
CLK = { direction = "input" }
Q = { direction = "output", function = "IQ" }

[ff]
state = "IQ"
next_state = "D"
clocked_on = "CLK"

# master write inverter and clocked stage of A0
[[stack]]
nmos = ["XNW0C", "XNW0D"]
pmos = ["XPW0C", "XPW0D"]
space_after = 2

[[stack]]
nmos = ["XNS0C", "XNS0D"]
pmos = ["XPS0C", "XPS0D"]

# master stage of A1
[[stack]]
nmos = ["XNS1"]
pmos = ["XPS1"]
space_after = 2

# master write inverter and clocked stage of A2, and the stage of A3
[[stack]]
nmos = ["XNW2C", "XNW2D"]
pmos = ["XPW2C", "XPW2D"]
space_after = 2

[[stack]]
nmos = ["XNS2C", "XNS2D"]
pmos = ["XPS2C", "XPS2D"]

[[stack]]
nmos = ["XNS3"]
pmos = ["XPS3"]

# clock phase inverters, CLKB and CLKI
[[stack]]
nmos = ["XNC0"]
pmos = ["XPC0"]

[[stack]]
nmos = ["XNC1"]
pmos = ["XPC1"]

# slave write inverter and clocked stage of B0, and the stage of B1
[[stack]]
nmos = ["XNV0C", "XNV0D"]
pmos = ["XPV0C", "XPV0D"]

[[stack]]
nmos = ["XNT0C", "XNT0D"]
pmos = ["XPT0C", "XPT0D"]

[[stack]]
nmos = ["XNT1"]
pmos = ["XPT1"]

# slave write inverter and clocked stage of B2, and the stage of B3
[[stack]]
nmos = ["XNV2C", "XNV2D"]
pmos = ["XPV2C", "XPV2D"]

[[stack]]
nmos = ["XNT2C", "XNT2D"]
pmos = ["XPT2C", "XPT2D"]

[[stack]]
nmos = ["XNT3"]
pmos = ["XPT3"]

# guard gate and output inverter
[[stack]]
nmos = ["XNGA", "XNGB"]
pmos = ["XPGA", "XPGB"]

[[stack]]
nmos = ["XNQ"]
pmos = ["XPQ"]
