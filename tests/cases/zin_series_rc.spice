* Series R-C input: a constant real part
* RFIN sees 50 Ohm in series with 1 pF to VSS, so Re(Zin) = 50 Ohm at every
* frequency and the least real part from 0.1 to 200 GHz is 50.000 Ohm.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
rseries RFIN mid 50
cseries mid VSS 1p
.ends cscd
