* Resistor-fed diode with a known supply dependence
* 10 k from VDD to the anode, a diode of IS = 1e-14 A and N = 1 to the source,
* and 1 k to VSS, so that the source voltage is 1 k times the diode current.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rfeed VDD drain 10k
dfeed drain source dknown
rsource source VSS 1k
.model dknown d is=1e-14 n=1
.ends cscd
