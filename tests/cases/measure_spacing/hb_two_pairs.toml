kind = "logic"
sensitive_pairs = [["A", "B"], ["C", "D"]]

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
