* A small netlist in klayout-pex's own form, with LVS names and the empty second definition, for tests/test_extraction.py
.SUBCKT blk VDD Y VSS A
X$4 Y A VSS VSS sg13_lv_nmos w=2e-06 l=1.5e-07 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$5 Y \$3 VSS rppd w=2e-06 l=1.16e-05 ps=0 b=0 m=1
X$6 \$3 VDD VSS rppd w=2e-06 l=1.16e-05 ps=0 b=0 m=1
X$7 VSS VSS VSS rppd w=2e-06 l=1.16e-05 ps=0 b=0 m=1
X$8 A Y cap_cmim w=1e-05 l=1e-05 m=1
Cext_1 A VSS 11f
Cext_2 \$3 VSS 2.4p
.ENDS blk

.SUBCKT blk VDD Y VSS A
.ENDS blk
