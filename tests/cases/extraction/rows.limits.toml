# Rows of a small specification, for tests/test_extraction.py
kind = "analog"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = -9.0
unit = "dB"

[[spec]]
name = "phase"
figure = "ac.phase_deg"
min = 170.0
max = 190.0
unit = "deg"

[[spec]]
name = "current_mc"
figure = "op.idd_ma"
max = 2.5
unit = "mA"
samples = 3
corners = ["tt"]

[[spec]]
name = "area"
figure = "blk.area_um2"
max = 100.0
stretch = true

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
