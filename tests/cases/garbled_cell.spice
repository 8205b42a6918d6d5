* Garbled cell netlist: the subcircuit is never closed and a device line is cut
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsupply VDD
