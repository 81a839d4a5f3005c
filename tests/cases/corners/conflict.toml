# A configuration that gives tt another supply than good.toml
[[corner]]
name = "tt"
vdd  = 3.6
