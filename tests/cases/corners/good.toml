kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 25
params  = {vnb = 0.0}

[[spec]]
name = "row"
min  = 0.9

[[corner]]
name    = "rbb"
process = "ss"
vdd     = 3.0
temp    = 125
params  = {vnb = -1.0}
