# Corners of a configuration, one with a comment that holds "quotes"
[[corner]]
name = "tt"
lib  = ["lib/tt.lib"]   # typical

[[corner]]
name = "ss"
lib  = [
