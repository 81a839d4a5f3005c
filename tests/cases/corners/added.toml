# A configuration over good.toml: a Liberty file for tt and a corner of its own
[[corner]]
name = "tt"
lib  = ["lib/tt.lib"]

[[corner]]
name    = "tt_fbb"
process = "tt"
vdd     = 3.3
temp    = 25
params  = {vnb = 0.3}
lib     = ["lib/tt_fbb.lib"]
