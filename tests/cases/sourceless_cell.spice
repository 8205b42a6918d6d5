* Cell without a source net, so the bench has no source voltage to read
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rtop VDD drain 600
rbottom drain VSS 600
.ends cscd
