# Two corners, one nominal and one sampled row, for the datasheet tests
kind = "analog"
kit = "ihp-sg13g2"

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
res = "wcs"
cap = "wcs"

[[cell]]
name = "cscd"
ports = "RFIN RFOUT1 RFOUT2 VDD VSS"

[[spec]]
name = "gain_rfout1"
figure = "ac.gain_rfout1_db"
min = -9.0
unit = "dB"
about = "voltage gain from RFIN to RFOUT1"

[[spec]]
name = "phase_difference_mc"
figure = "ac.phase_diff_deg"
min = 170.0
max = 190.0
unit = "deg"
samples = 4
about = "phase difference of every one of 4 mismatch samples at the typical corner"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
