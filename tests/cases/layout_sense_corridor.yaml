# CS/CD balun sizing whose layout once shorted M1's source to the sense net
# Final 1 of make size-cscd on commit 6338fd6 with R2 drawn with 13 units: the loop row sets the block's
# half-width, so the amplifier's corridor lies on the gap between R1 and R2 where the sense feed comes down.
cell: cscd
m1:
  finger_width_um: 2.0
  length_um: 0.15
  fingers: 40
resistor_unit:
  width_um: 2.0
  length_um: 11.39
r1_segments: 8
r2_segments: 13
cs:
  width_um: 8.9
  length_um: 8.9
cd:
  width_um: 11.9
  length_um: 11.9
source_cap_fingers: 59
drain_cap_fingers: 0
cin:
  width_um: 40.1
  length_um: 40.1
cout:
  width_um: 28.3
  length_um: 28.3
decoupling:
  width_um: 40.0
  length_um: 40.0
  units: 4
  damping:
    width_um: 10.0
    length_um: 2.0
bias:
  scheme: servo
  reference_segments: 4
  gate:
    width_um: 0.5
    length_um: 5.7
  loop:
    nmos:
      finger_width_um: 10.0
      length_um: 1.0
      fingers: 2
    cascode:
      finger_width_um: 10.0
      length_um: 2.0
      fingers: 1
      branch_fingers: 4
    ratio: 8
    pmos:
      finger_width_um: 19.9
      length_um: 2.0
      fingers: 1
    output_fingers: 5
    resistor:
      width_um: 0.5
      length_um: 14.78
    startup:
      pullup:
        width_um: 0.3
        length_um: 10.0
      sense_fingers: 1
      switch:
        width_um: 0.5
        length_um: 0.5
  amplifier:
    tail:
      finger_width_um: 2.5
      length_um: 2.0
      fingers: 1
    pair:
      finger_width_um: 5.0
      length_um: 1.0
      fingers: 2
    mirror:
      finger_width_um: 2.0
      length_um: 2.0
      fingers: 1
    output:
      finger_width_um: 2.0
      length_um: 0.5
      fingers: 4
    output_load_fingers: 2
    compensation:
      width_um: 12.0
      length_um: 12.0
    zero:
      width_um: 0.5
      length_um: 20.0
      segments: 3
    sense:
      width_um: 0.5
      length_um: 20.0
