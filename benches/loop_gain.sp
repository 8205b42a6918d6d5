CS/CD balun servo loop gain
.include mixer_rf_pair.sp

* Runs on a schematic whose sense resistor ends on sense_r instead of sense.
* The loop is broken there by a large inductor, which keeps the operating point,
* and driven through a large capacitor, so that the loop gain is -v(sense_r)/v(sense).
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* source and load
vin emf 0 dc 0
rsource emf rfin 50
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

.control
op
ac dec 40 1 1e10
let loop = -v(xdut.sense_r) / v(xdut.sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac dc_gain_db find loop_db at=1
meas ac dc_phase_deg find loop_deg at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_phase_deg
print dc_gain_db dc_phase_deg unity_hz phase_margin_deg
.endc
.end
