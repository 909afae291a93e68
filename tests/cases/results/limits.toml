# two rows held by the specification, and a stretch row
[[corner]]
name = "typical"

[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 10
unit = "dB"

[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -8
unit = "dB"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -8
unit = "dBm"
stretch = true
