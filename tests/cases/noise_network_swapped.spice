* Noise network of noise_network.spice with its outputs swapped
* RFOUT1 now has the 2 dB path and RFOUT2 the 1 dB path.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
rseries1 RFIN sense1 28.263
rseries2 RFIN sense2 12.5085
ebuffer1 RFOUT1 VSS sense1 VSS 1
ebuffer2 RFOUT2 VSS sense2 VSS -1
.ends cscd
