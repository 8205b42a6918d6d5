* Follower just outside the -25 Ohm input-resistance limit
* The follower of zin_follower.spice with Cgs = Cs = 1.2 pF, Rp = 75.3 Ohm from
* RFIN to VSS and gm = 16 / Rp, so k = sqrt(gm Rp) / 2 = 2 and the least real
* part is -Rp (k - 1)^2 / (2 k - 1) = -Rp / 3 = -25.100 Ohm, at
* w = 4 sqrt(2) / (Cgs Rp), f = 9.964 GHz.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
cgs RFIN source 1.2p
cs source VSS 1.2p
gm VSS source RFIN source {16 / 75.3}
rp RFIN VSS 75.3
.ends cscd
