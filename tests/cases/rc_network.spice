* RC network with a known gain and phase at 5.8 GHz
* RFOUT1 follows a 100 Ohm, 158.4 fF low-pass, so that w R C = tan(30 deg): its gain
* is 20 log10(cos 30 deg) = -1.249 dB at -30 deg. RFOUT2 is -0.5 times RFIN
* (-6.021 dB at 180 deg). The phase difference is -210 deg, wrapped to 150 deg.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
rfilter RFIN lowpass 100
cfilter lowpass VSS 158.4f
ebuffer1 RFOUT1 VSS lowpass VSS 1
ebuffer2 RFOUT2 VSS RFIN VSS -0.5
.ends cscd
