* Cell whose source net sits at 0 V, so the change has no reference value
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rtop VDD drain 600
rbottom drain VSS 600
vshort source VSS 0
.ends cscd
