kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.65
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39
max = 41
unit = "dB"
about = "Midband gain at 20 Hz"

[[spec]]
name = "model_noise"
figure = "model.noise_error_pct"
max = 15
unit = "%"
about = "Model integrated noise against the transistors"
