* A small schematic for tests/test_extraction.py
.subckt blk A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.15u ng=1
XR1 Y mid VSS rppd w=2u l=11.6u b=0
XR2 mid VDD VSS rppd w=2u l=11.6u b=0
XC1 A Y cap_cmim w=10u l=10u
.ends blk
