* The netlist of kpex_small.spice with its MIM as wiring between the plates, for tests/test_extraction.py
.subckt blk A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=2e-06 l=1.5e-07
X2 Y VDD VSS rppd w=2e-06 l=1.16e-05 b=0
Cw1 A VSS 11f
Cw2 A Y 154.1f
Cw3 Y VSS 24f
Cw4 VDD VSS 0.036p
.ends blk
