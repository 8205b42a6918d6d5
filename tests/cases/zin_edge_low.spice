* Least real part at the low band edge, 0.1 GHz
* RFIN sees 10 Ohm, a bare follower and a tank in series. The follower (Cgs =
* Cs = 10 fF, gm = 1.2 nS into its source) has Re = -gm / (w^2 Cgs Cs), which
* is -30.396 Ohm at 0.1 GHz and falls as 1/f^2. The tank (0.1 nH, 2.5 pF,
* negative conductance -1/20 S) dips to -20 Ohm at 10.066 GHz (Q = 3.16).
* The least real part is 10 - 30.396 - 0.0002 = -20.397 Ohm at 0.1 GHz; the
* tank's dip is -10.003 Ohm. The follower's reactance at 0.1 GHz is -318 kOhm,
* so a bench that left its 1 GOhm DC path in the figure would read about
* +100 Ohm higher there.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
cgs RFIN source 10f
cs source n1 10f
gm n1 source RFIN source 1.2n
rseries n1 n2 10
ltank n2 VSS 0.1n
ctank n2 VSS 2.5p
gneg n2 VSS n2 VSS {-1 / 20}
.ends cscd
