* RC network of rc_network.spice with its outputs swapped
* RFOUT2 now carries the -30 deg low-pass and RFOUT1 the inverted half, so the
* phase difference is +210 deg and the gains change places.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
rfilter RFIN lowpass 100
cfilter lowpass VSS 158.4f
ebuffer2 RFOUT2 VSS lowpass VSS 1
ebuffer1 RFOUT1 VSS RFIN VSS -0.5
.ends cscd
