* Cubic stage with a known 1 dB compression point
* RFOUT1 = a1 vin - a3 vin^3 with a1 = 0.5 and a3 = 2, so the input amplitude at
* 1 dB compression is sqrt(0.14497 a1 / a3) = 0.19037 V and the available power
* of a 50 Ohm source with that EMF is 0.19037^2 / 400 W = -10.42 dBm. RFOUT2 is
* the inverted copy with a3 = 1, whose 1 dB point is 3.01 dB higher. The cube is
* written as a product because ngspice's ^ takes the magnitude of a negative base.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
bout1 RFOUT1 VSS v = 0.5 * v(RFIN, VSS) - 2 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
bout2 RFOUT2 VSS v = -(0.5 * v(RFIN, VSS) - v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS))
.ends cscd
