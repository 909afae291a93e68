include = "limits.toml"

[[bench]]
name = "sparam"
deck = "tb/sparam.spice"

[[spec]]
name = "ratio_m1"
figure = "currents.ratio_m1"
min = 19
max = 21

[[spec]]
name = "loop_phase_margin"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"
