[[spec]]
name = "s21_high"
figure = "sparam.s21_high_db"
min = 10.0
unit = "dB"

[[spec]]
name = "s11"
figure = "sparam.s11_db"
max = -8.0
unit = "dB"

[[spec]]
name = "mode_ratio"
figure = "current.i_ratio"
min = 0.30
max = 0.37
