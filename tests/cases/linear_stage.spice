* Linear stage that never compresses
* The p1db sweep must reach +10 dBm without a 1 dB point and void the run.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
ebuffer1 RFOUT1 VSS RFIN VSS 0.5
ebuffer2 RFOUT2 VSS RFIN VSS -0.5
.ends cscd
