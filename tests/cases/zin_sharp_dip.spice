* One sharp dip halfway between two points of the coarse sweep
* RFIN sees a parallel tank of 47.95324 pH, 5.328137 pF and an ideal negative
* conductance -1/30 S, whose real part is -R / (1 + R^2 (w C - 1/(w L))^2):
* -30.000 Ohm at 9.956884 GHz with Q = 10. That frequency is the geometric
* midpoint of points 399 and 400 of the 661-point sweep from 0.1 to 200 GHz, where
* the real part is only -29.61 Ohm, so the bench must refine to read -30.000 Ohm.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
ltank RFIN VSS 47.95324p
ctank RFIN VSS 5.328137p
gneg RFIN VSS RFIN VSS {-1 / 30}
.ends cscd
