* A small netlist in the form of sign-off's Magic extraction, for tests/test_extraction.py
.subckt blk A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.15u
X1 Y__t1 VDD__a1 VSS rppd l=11.6u w=2u b=0
X2 A Y__t1 cap_cmim l=10u w=10u
Rw0 Y Y__t1 1.5
Cw0 A__t0 VSS 1.0e-14
Cw1 A Y__t1 2.0e-15
Cw2 Y Y__t1 5.0e-15
Cw3 Y__t1 VSS 3.0e-14
Cw4 VDD__a1 VSS__t4 4.0e-14
.ends blk
