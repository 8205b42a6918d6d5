* Stage whose inverted output depends on the supply impedance
* RFOUT1 buffers RFIN. RFOUT2 is the drain of a 20 mS transconductor loaded by
* 50 Ohm to VDD, so RFOUT2 = -0.02 (50 + j w L) RFIN for a supply wiring L. At
* 5.8 GHz and 0.5 nH (18.22 Ohm) RFOUT2 lags by atan(18.22 / 50) = 20.02 deg more
* and gains 20 log10(1.0643) = 0.541 dB, so the phase difference falls from 180
* to 159.98 deg and the worst gain difference is 0.541 dB.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
ebuffer RFOUT1 VSS RFIN VSS 1
gstage drain VSS RFIN VSS 0.02
rload VDD drain 50
ecopy RFOUT2 VSS drain VSS 1
.ends cscd
