* Two negative-resistance dips, the deeper one at the lower frequency
* RFIN sees 10 Ohm in series with two parallel tanks, each with an ideal
* negative conductance -1/R, whose real part is -R / (1 + R^2 (w C - 1/(w L))^2).
* Tank 1: 0.8 nH, 8 pF, R = 40 Ohm: -40 Ohm at 1.98944 GHz (Q = 4).
* Tank 2: 32 pH, 0.32 pF, R = 30 Ohm: -30 Ohm at 49.7359 GHz (Q = 3).
* Each tank adds -0.005 Ohm at the other's centre, so the least real part is
* 10 - 40 - 0.00535 = -30.005 Ohm at 1.98944 GHz; the upper dip is -20.004 Ohm.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
rseries RFIN n1 10
l1 n1 n2 0.8n
c1 n1 n2 8p
gneg1 n1 n2 n1 n2 {-1 / 40}
l2 n2 VSS 32p
c2 n2 VSS 0.32p
gneg2 n2 VSS n2 VSS {-1 / 30}
.ends cscd
