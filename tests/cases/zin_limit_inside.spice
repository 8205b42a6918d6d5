* Follower just inside the -25 Ohm input-resistance limit
* The follower of zin_follower.spice with Cgs = Cs = 1.2 pF, Rp = 74.7 Ohm from
* RFIN to VSS and gm = 16 / Rp, so k = sqrt(gm Rp) / 2 = 2 and the least real
* part is -Rp (k - 1)^2 / (2 k - 1) = -Rp / 3 = -24.900 Ohm, at
* w = 4 sqrt(2) / (Cgs Rp), f = 10.044 GHz.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
cgs RFIN source 1.2p
cs source VSS 1.2p
gm VSS source RFIN source {16 / 74.7}
rp RFIN VSS 74.7
.ends cscd
