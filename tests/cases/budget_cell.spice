* Resistive cell with a known noise budget at RFOUT2
* RFIN reaches the node source through rpath (50 Ohm). From there R1 (one rppd
* unit, 2 x 5.06 um) goes to VSS and the gate feed (rppd, 0.5 x 11 um) goes to
* an ideal 0 V bias source. vlink ties the gate to the source, so M1 stays off.
* Both outputs are ideal buffers of the source node. With the 50 Ohm source
* noiseless, each resistor's share of the input noise resistance is
*   rpath: 50 Ohm, R1: (50 + 50)^2 / R1, gate feed: (50 + 50)^2 / Rfeed
* scaled by T / 290 K. At tt the kit gives
*   R = 260 Ohm/sq * l / (w + 0.012 um) + 2 * 35 Ohm um / w,
* so R1 = 688.9 Ohm and Rfeed = 5726 Ohm. At 27 C (300.15 K) the shares are
* 15.02, 1.81 and 51.75 Ohm, 68.58 Ohm in all (NF 3.75 dB). R2, the damping
* resistor and the load do not reach the outputs, so their shares are zero.
.subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS
rpath RFIN source 50
XR1_1 source VSS VSS rppd w=2u l=5.06u b=0
XM1_1 drain gate source VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
vlink source gate 0
XRBIAS bias gate VSS rppd w=0.5u l=11u b=0
vbias bias VSS 0
XR2_1 VDD drain VSS rppd w=2u l=5.06u b=0
cdecouple VDD decap 10p
XRDAMP decap VSS VSS rsil w=10u l=3u b=0
ebuffer1 RFOUT1 VSS source VSS 1
ebuffer2 RFOUT2 VSS source VSS -1
.ends cscd
