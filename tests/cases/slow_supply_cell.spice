* Cell whose supply current has not settled 4 us after a ramp
* 1 k to VSS draws 1.2 mA at the operating point. A second 1 k feeds 1 uF, which
* draws nothing at the operating point but still about 1.2 mA after 4 us
* (time constant 1 ms), so the start-up error is close to 100 percent.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsteady VDD VSS 1k
rcharge VDD slow 1k
cslow slow VSS 1u
rout1 RFOUT1 VSS 1k
rout2 RFOUT2 VSS 1k
* node that the start-up bench holds at the supply
rhold VDD ny 1meg
.ends cscd
