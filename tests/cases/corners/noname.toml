[[corner]]
lib  = ["lib/tt.lib"]
