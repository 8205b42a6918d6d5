* A small netlist in the form that make kpex writes, for tests/test_extraction.py
.subckt blk A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=2e-06 l=1.5e-07
+ as=3.8e-13 ad=3.8e-13
X2 Y VDD VSS rppd w=2e-06 l=1.16e-05 b=0
X3 A Y cap_cmim w=1e-05 l=1e-05
Cw1 A VSS 11f
Cw2 A Y 2.5f
Cw3 Y VSS 24f
Cw4 VDD VSS 0.036p
.ends blk
