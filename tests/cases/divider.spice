* Resistor ladder with a known operating point
* 1.2 k from VDD to VSS carries 1.000 mA at 1.2 V and puts the drain, gate and
* source taps at 0.6, 0.4 and 0.2 V.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rtop VDD drain 600
rupper drain gate 200
rlower gate source 200
rbottom source VSS 200
* node that the start-up bench holds at the supply
rhold VDD ny 1meg
.ends cscd
