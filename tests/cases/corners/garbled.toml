[[corner]]
name    = "tt"
process = "tt"
vdd     = three
temp    = 25
