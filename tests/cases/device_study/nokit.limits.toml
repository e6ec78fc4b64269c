kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "nokit"
process = "nokit"
vdd = 1.2
temp = 25
