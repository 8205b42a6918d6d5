Mixer RF-pair load admittance of one side under balanced drive
.include ../../benches/mixer_rf_pair.sp

* opposite drives, so the tail is a virtual ground as in use
vside1 g1 0 dc 0.65 ac 1
vside2 g2 0 dc 0.65 ac 1 180
xload g1 g2 mixer_rf_pair

.control
ac lin 1 5.8e9 5.8e9
let admittance = -i(vside1)
let shunt_r_ohm = 1 / real(admittance)
let shunt_c_ff = imag(admittance) / (2 * pi * 5.8e9) * 1e15
print shunt_r_ohm shunt_c_ff
.endc
.end
