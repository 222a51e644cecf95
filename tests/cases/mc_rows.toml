[[spec]]
name = "gain"
figure = "b.gain_db"
min = 11.0
unit = "dB"
samples = 3

[[spec]]
name = "ratio"
figure = "b.ratio"
min = 0.30
max = 0.37
samples = 3
