# rows of a sign-off configuration, two of them on the tub bench

[[corner]]
name = "tt"
lib  = ["lib/tt.lib"]

[[spec]]
name    = "TAPBB_tub_bounce"
figure  = "tub.bounce"
max     = 0.3

[[spec]]
name    = "TAPBB_forward_peak"
figure  = "tub.forward_peak"
unit    = "V"
max     = 0.5
corners = ["ss_fbb", "ff_hot_fbb"]

[[spec]]
name    = "TAPBB_tub_conduction_peak"
figure  = "tub.conduction_peak"
unit    = "uA"
max     = 1
