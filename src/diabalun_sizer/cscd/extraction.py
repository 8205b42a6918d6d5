"""CS/CD balun nets held on both extractions"""

# M1's nodes, the ports on the RF path, and VDD as a check
RF_NETS = ("gate", "source", "drain", "RFIN", "RFOUT1", "RFOUT2", "VDD")
