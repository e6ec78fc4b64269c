kind = "logic"
ordered = true
tap_columns = true

[pins]
A = { direction = "input" }
Y = { direction = "output", function = "A" }

[[stack]]
nmos = ["XN0"]
pmos = ["XP0"]

[[stack]]
nmos = ["XN1"]
pmos = ["XP1"]

[[stack]]
nmos = ["XN2"]
pmos = ["XP2"]

[[stack]]
nmos = ["XN3"]
pmos = ["XP3"]

[[stack]]
nmos = ["XN4"]
pmos = ["XP4"]

[[stack]]
nmos = ["XN5"]
pmos = ["XP5"]

[[stack]]
nmos = ["XN6"]
pmos = ["XP6"]

[[stack]]
nmos = ["XN7"]
pmos = ["XP7"]

[[stack]]
nmos = ["XN8"]
pmos = ["XP8"]

[[stack]]
nmos = ["XN9"]
pmos = ["XP9"]

[[stack]]
nmos = ["XN10"]
pmos = ["XP10"]

[[stack]]
nmos = ["XN11"]
pmos = ["XP11"]

[[stack]]
nmos = ["XN12"]
pmos = ["XP12"]

[[stack]]
nmos = ["XN13"]
pmos = ["XP13"]

[[stack]]
nmos = ["XN14"]
pmos = ["XP14"]

[[stack]]
nmos = ["XN15"]
pmos = ["XP15"]

[[stack]]
nmos = ["XN16"]
pmos = ["XP16"]

[[stack]]
nmos = ["XN17"]
pmos = ["XP17"]

[[stack]]
nmos = ["XN18"]
pmos = ["XP18"]

[[stack]]
nmos = ["XN19"]
pmos = ["XP19"]

[[stack]]
nmos = ["XN20"]
pmos = ["XP20"]

[[stack]]
nmos = ["XN21"]
pmos = ["XP21"]

[[stack]]
nmos = ["XN22"]
pmos = ["XP22"]

[[stack]]
nmos = ["XN23"]
pmos = ["XP23"]

[[stack]]
nmos = ["XN24"]
pmos = ["XP24"]

[[stack]]
nmos = ["XN25"]
pmos = ["XP25"]

[[stack]]
nmos = ["XN26"]
pmos = ["XP26"]

[[stack]]
nmos = ["XN27"]
pmos = ["XP27"]

[[stack]]
nmos = ["XN28"]
pmos = ["XP28"]

[[stack]]
nmos = ["XN29"]
pmos = ["XP29"]
