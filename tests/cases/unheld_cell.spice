* Cell without the node that the start-up bench holds
* The bench cannot put such a cell in its zero-current state, so its run fails.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsteady VDD VSS 1k
.ends cscd
