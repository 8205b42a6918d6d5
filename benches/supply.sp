CS/CD balun phase and gain at f0 over the supply wiring inductance
.include mixer_rf_pair.sp

* carrier frequency, overridden by a run parameter
.param f0 = 5.8e9
.csparam f0 = {f0}

* supply through a swept wiring inductance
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
setplot const
let phase_lowest = 1000
let phase_highest = -1000
let gain_diff_highest = 0
compose wiring values 1e-15 10e-12 20e-12 30e-12 40e-12 50e-12 60e-12 70e-12 80e-12 90e-12 100e-12 150e-12 200e-12 300e-12 500e-12
let step = 0
while step lt length(wiring)
  let henry = wiring[step]
  alter lsupply = $&henry
  ac lin 1 $&f0 $&f0
  let a1 = v(rfout1) / v(rfin)
  let a2 = v(rfout2) / v(rfin)
  let turns = (cph(a1) - cph(a2)) * 180 / pi / 360
  let phase_now = 360 * (turns - floor(turns))
  let diff_now = abs(db(a1) - db(a2))
  set phase_text = "$&phase_now"
  set diff_text = "$&diff_now"
  setplot const
  destroy all
  echo "supply: $&henry H phase $phase_text deg gain difference $diff_text dB"
  if $phase_text lt phase_lowest
    let phase_lowest = $phase_text
  end
  if $phase_text gt phase_highest
    let phase_highest = $phase_text
  end
  if $diff_text gt gain_diff_highest
    let gain_diff_highest = $diff_text
  end
  let step = step + 1
end
let phase_lowest_deg = phase_lowest
let phase_highest_deg = phase_highest
let gain_diff_worst_db = gain_diff_highest
print phase_lowest_deg phase_highest_deg gain_diff_worst_db
.endc
.end
