* One real M1 finger between ideal drain and source resistors, gate from an ideal divider
* At 1.2 V the 3 k / 9 k divider carries 0.100 mA and holds bias at 0.900 V, so
* the feed drop is 0.300 V. The gate draws no current through the 10 k feed, so
* the gate is also at 0.900 V. M1's current is the drain resistor's,
* (1.2 V - v_drain) / 300 Ohm, which equals v_source / 100 Ohm, and the supply
* current is that plus 0.100 mA.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rdrain VDD drain 300
XM1_1 drain gate source VSS sg13_lv_nmos w=6u l=0.13u ng=1
rsource source VSS 100
rupper VDD bias 3k
rlower bias VSS 9k
rfeed bias gate 10k
cin RFIN gate 1p
cout1 RFOUT1 source 1p
cout2 RFOUT2 drain 1p
.ends cscd
