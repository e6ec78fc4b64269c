kind = "logic"
sensitive_pairs = [["A", "B"]]

[pins]
D = { direction = "input" }

[[stack]]
nmos = ["XNA"]
pmos = ["XPA"]

[[stack]]
nmos = ["XNB"]
pmos = ["XPB"]
