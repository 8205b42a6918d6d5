* Least real part at the high band edge, 200 GHz
* RFIN sees 10 Ohm, a negative resistance -60 Ohm in parallel with 50 pH, and a
* tank in series. The first has Re = -R x / (1 + x) with x = (w L / R)^2, which
* falls to -31.383 Ohm at 200 GHz. The tank (0.8 nH, 8 pF, negative
* conductance -1/25 S) dips to -25 Ohm at 1.98944 GHz (Q = 2.5).
* The least real part is 10 - 31.383 - 0.0004 = -21.383 Ohm at 200 GHz; the
* tank's dip is -15.007 Ohm.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
rseries RFIN n1 10
lneg n1 n2 50p
gneg1 n1 n2 n1 n2 {-1 / 60}
ltank n2 VSS 0.8n
ctank n2 VSS 8p
gneg2 n2 VSS n2 VSS {-1 / 25}
.ends cscd
