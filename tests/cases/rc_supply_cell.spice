* Cell whose supply current settles with a 1 us time constant
* 1 k to VSS draws 1.2 mA at the operating point. A second 1 k feeds 1 nF. After
* the 1 ns ramp the charging current is 1.2 mA exp(-t / 1 us), which averages
* 2.38 percent of 1.2 mA from 3.5 to 4 us. After the 1 us ramp it is
* 1.2 mA (1 - exp(-1)) exp(-(t - 1 us) / 1 us), which averages 4.08 percent, so
* the slow ramp sets the start-up error.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsteady VDD VSS 1k
rcharge VDD slow 1k
cslow slow VSS 1n
rout1 RFOUT1 VSS 1k
rout2 RFOUT2 VSS 1k
* node that the start-up bench holds at the supply
rhold VDD ny 1meg
.ends cscd
