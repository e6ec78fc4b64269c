kind = "logic"
sensitive_pairs = [["C", "D"], ["A", "B"]]

[pins]
IN = { direction = "input" }

[[stack]]
nmos = ["XNA"]
pmos = ["XPA"]

[[stack]]
nmos = ["XNB"]
pmos = ["XPB"]

[[stack]]
nmos = ["XNC"]
pmos = ["XPC"]

[[stack]]
nmos = ["XND"]
pmos = ["XPD"]
