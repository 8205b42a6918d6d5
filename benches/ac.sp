CS/CD balun gain and phase at f0
.include mixer_rf_pair.sp

* carrier frequency, overridden by a run parameter
.param f0 = 5.8e9
.csparam f0 = {f0}

* supply through the stated integration inductance
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* source and load
vin emf 0 dc 0 ac 1
rsource emf rfin 50
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

.control
let f0_hz = f0
print f0_hz
ac lin 1 $&f0 $&f0
let a1 = v(rfout1) / v(rfin)
let a2 = v(rfout2) / v(rfin)
let gain_rfout1_db = db(a1)
let gain_rfout2_db = db(a2)
let gain_diff_db = abs(gain_rfout1_db - gain_rfout2_db)
let phase_rfout1_deg = cph(a1) * 180 / pi
let phase_rfout2_deg = cph(a2) * 180 / pi
let turns = (phase_rfout1_deg - phase_rfout2_deg) / 360
let phase_diff_deg = 360 * (turns - floor(turns))
print gain_rfout1_db gain_rfout2_db gain_diff_db
print phase_rfout1_deg phase_rfout2_deg phase_diff_deg
.endc
.end
