[[corner]]
name    = "odd"
process = "nokit"
vdd     = 3.3
temp    = 25
