CS/CD balun gain and phase from 1 to 12 GHz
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
* sweep in 100 MHz steps, so that 5.8 GHz is a point of the grid
ac lin 111 1e9 12e9
let a1 = v(rfout1) / v(rfin)
let a2 = v(rfout2) / v(rfin)
let gain_rfout1_db = db(a1)
let gain_rfout2_db = db(a2)
let phase_rfout1_deg = cph(a1) * 180 / pi
let phase_rfout2_deg = cph(a2) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata sweep.txt gain_rfout1_db phase_rfout1_deg gain_rfout2_db phase_rfout2_deg
let points = length(frequency)
print points
.endc
.end
