#------------------------------------------------------------------------
# signoff.toml  Datasheet case of the sign-off configuration's corners
#------------------------------------------------------------------------

include = "signoff/limits.toml"

[[corner]]
name = "tt"
lib  = ["lib/tt.lib"]

[[corner]]
name = "ss"
lib  = ["lib/ss.lib"]

[library]
cells = ["INVX1", "NAND2X1"]
