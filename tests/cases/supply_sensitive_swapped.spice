* Stage of supply_sensitive.spice with its outputs swapped
* RFOUT1 now carries the supply-loaded inversion, so the phase difference rises
* from 180 deg with no wiring to 200.02 deg at 0.5 nH.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
ebuffer RFOUT2 VSS RFIN VSS 1
gstage drain VSS RFIN VSS 0.02
rload VDD drain 50
ecopy RFOUT1 VSS drain VSS 1
.ends cscd
