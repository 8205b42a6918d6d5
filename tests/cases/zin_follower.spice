* Capacitive-source follower with a shunt resistor at its gate
* The gate is RFIN: Cgs = 100 fF to the source, Cs = 400 fF from the source to
* VSS and gm = 40 mS injected into the source, so the follower alone is
* Zf = 1/(s Cgs) + 1/(s Cs) + gm/(s^2 Cgs Cs), with Re(Zf) = -gm/(w^2 Cgs Cs).
* Rp = 400 Ohm from RFIN to VSS makes Zin = Rp || Zf. With A = gm/(Cgs Cs),
* B = 1/Cgs + 1/Cs and u = w^2:
*   Re(Zin) = Rp (A^2 + (B^2 - A Rp) u) / ((Rp u - A)^2 + B^2 u)
* With k = sqrt(A Rp) / B = 2e13 / 1.25e13 = 1.6 the least real part is
*   -Rp (k - 1)^2 / (2 k - 1) = -400 * 0.36 / 2.2 = -65.455 Ohm
* at w = k B sqrt(k / (k - 1)) / Rp = 8.1650e10 rad/s, f = 12.995 GHz.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
cgs RFIN source 100f
cs source VSS 400f
gm VSS source RFIN source 40m
rp RFIN VSS 400
.ends cscd
