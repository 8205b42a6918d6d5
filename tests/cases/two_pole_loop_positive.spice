* Two-pole loop closed with the wrong sign
* A non-inverting gain of 100 with poles at 10 kHz and 10 MHz closes the loop from
* sense back to source, which drives sense through a 1 Ohm sense resistor.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rsense source sense 1
egain amplified VSS sense VSS 100
rfirst amplified first 1k
cfirst first VSS 15.91549n
ebuffer buffered VSS first VSS 1
rsecond buffered source 1k
csecond source VSS 15.91549p
.ends cscd
