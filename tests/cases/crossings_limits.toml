# limits and corners for the known-answer test of scripts/crossings_table.py
[[corner]]
name = "hot"
process = "ff"
vdd = 1.0
temp = 70

[[corner]]
name = "cold"
process = "ss"
vdd = 0.65
temp = 0

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39
max = 41

[[spec]]
name = "settle"
figure = "powerup.settle_s"
max = 3

[[spec]]
name = "bulk"
figure = "ac.vsb_mv"
max = 100
