include = "limits.toml"

[[bench]]
name = "sparam"
deck = "tb/sparam.spice"

[[spec]]
name = "ratio_m1"
figure = "currents.ratio_m1"
min = 19
max = 21
