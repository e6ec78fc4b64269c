kind = "logic"
sensitive_pairs = [["A", "B"]]

# the nMOS clock device of A, whose inner diffusion NH counts as A's (HR.1)
hold_devices = ["XNH"]

[pins]
IN = { direction = "input" }
CK = { direction = "input" }

[[stack]]
nmos = ["XNH", "XND"]
pmos = ["XPH", "XPD"]

[[stack]]
nmos = ["XNB"]
pmos = ["XPB"]
