# Case vbuf
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "loop_gain"
figure = "loop.gain_db"
min = 60
stretch = true
unit = "dB"
about = "case loop_gain"

[[spec]]
name = "kick_settling"
figure = "kick.error_lsb"
min = -0.5
max = 0.5
stretch = true
unit = "LSB"
about = "case kick_settling"
