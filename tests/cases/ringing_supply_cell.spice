* Cell whose supply current rings after a fast ramp
* 1 k to VSS draws 1.2 mA at the operating point. A series 10 Ohm, 10 uH and 1 nF
* branch rings at 1.59 MHz with a 2 us decay. The 1 ns ramp excites it fully and
* the 1 us ramp, which spans 1.6 periods, only weakly, so the fast ramp sets the
* start-up error.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsteady VDD VSS 1k
rseries VDD tank_top 10
ltank tank_top tank_mid 10u
ctank tank_mid VSS 1n
rout1 RFOUT1 VSS 1k
rout2 RFOUT2 VSS 1k
* node that the start-up bench holds at the supply
rhold VDD ny 1meg
.ends cscd
