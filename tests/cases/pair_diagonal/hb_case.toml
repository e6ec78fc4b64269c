# X has diffusion only in the nMOS row and Y only in the pMOS row, so their spacing is a diagonal

kind = "logic"
sensitive_pairs = [["X", "Y"]]

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]

[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]
