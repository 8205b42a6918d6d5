* Resistive network with hand-calculated noise figures
* Each output buffers the far end of a series resistor from RFIN with an ideal,
* noiseless amplifier, so the input-referred noise is that resistor's alone,
* 4 k T R at the bench temperature T. At 27 C (300.15 K) against the 50 Ohm
* source at 290 K, NF = 10 log10(1 + R T / (50 * 290)): 12.5085 Ohm gives
* 1.000 dB on RFOUT1 and 28.263 Ohm gives 2.000 dB on RFOUT2.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD VSS 1k
rseries1 RFIN sense1 12.5085
rseries2 RFIN sense2 28.263
ebuffer1 RFOUT1 VSS sense1 VSS 1
ebuffer2 RFOUT2 VSS sense2 VSS -1
.ends cscd
