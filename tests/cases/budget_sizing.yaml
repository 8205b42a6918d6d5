# Sizing for the noise-budget cell
# Only the passive sizes matter: the study reads R1 and R2 from one 2 x 5.06 um
# rppd unit (688.9 Ohm at tt), the gate feed from 0.5 x 11 um (5726 Ohm) and the
# damping resistor from a 10 x 3 um rsil. The schematic comes from budget_cell.spice.
cell: cscd
m1:
  finger_width_um: 0.15
  length_um: 0.13
  fingers: 1
resistor_unit:
  width_um: 2.0
  length_um: 5.06
r1_segments: 1
r2_segments: 1
cin:
  width_um: 10.0
  length_um: 10.0
cout:
  width_um: 10.0
  length_um: 10.0
decoupling:
  width_um: 10.0
  length_um: 10.0
  units: 1
  damping:
    width_um: 10.0
    length_um: 3.0
bias:
  replica_fingers: 1
  feed:
    width_um: 0.5
    length_um: 5.8
  gate:
    width_um: 0.5
    length_um: 11.0
