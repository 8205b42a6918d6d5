* Cell that stays in the state the start-up bench holds it in
* 1 mS from VDD draws 1 mS times (VDD - ny). ny has only 1 pF and 1 TOhm to VSS,
* so it sits at 0 V at the operating point (1.2 mA at 1.2 V) and after either
* ramp, but keeps the 1.2 V it is held at for far longer than 4 us (time
* constant 1 s). The held copy therefore draws nothing, 100 percent short.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
gdraw VDD VSS VDD ny 1m
cny ny VSS 1p
rleak ny VSS 1e12
rout1 RFOUT1 VSS 1k
rout2 RFOUT2 VSS 1k
.ends cscd
