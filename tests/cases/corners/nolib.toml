[library]
cells = ["INVX1"]

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 25
