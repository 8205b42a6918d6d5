* Cubic stage of cubic_stage.spice with the stronger cube on RFOUT2
* RFOUT2 now compresses first, at -10.42 dBm, and RFOUT1 3.01 dB later.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
bout1 RFOUT1 VSS v = 0.5 * v(RFIN, VSS) - v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
bout2 RFOUT2 VSS v = -(0.5 * v(RFIN, VSS) - 2 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS))
.ends cscd
