CS/CD balun input 1 dB compression point
.include mixer_rf_pair.sp

* carrier frequency, overridden by a run parameter
.param f0 = 5.8e9
.csparam f0 = {f0}

* supply through the stated integration inductance
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* source and load
vin emf 0 dc 0 sin(0 1m {f0})
rsource emf rfin 50
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

* fundamental of each output, mixed down for the integrals
bcos1 cos1 0 v = v(rfout1) * cos(2 * pi * {f0} * time)
bsin1 sin1 0 v = v(rfout1) * sin(2 * pi * {f0} * time)
bcos2 cos2 0 v = v(rfout2) * cos(2 * pi * {f0} * time)
bsin2 sin2 0 v = v(rfout2) * sin(2 * pi * {f0} * time)

.control
let f0_hz = f0
print f0_hz
setplot const
let period = 1 / f0
let tstep = period / 64
let tstart = period * 10
let tstop = period * 20
let window = tstop - tstart

* Sweep the available power in 1 dB steps from -30 dBm. The sweep stops 3 dB
* past the first 1 dB point and is voided if +10 dBm is reached without one.
let power_dbm = -30
let reference1 = 0
let reference2 = 0
let previous1 = 0
let previous2 = 0
let found = 0
let ip1db_rfout1 = 100
let ip1db_rfout2 = 100
let steps = 0
while (power_dbm le 10) and (steps lt 41)
  let emf_v = sqrt(8 * 50 * 1e-3 * 10^(power_dbm / 10))
  alter @vin[sin] = [ 0 $&emf_v $&f0 ]
  tran $&tstep $&tstop
  meas tran cos1_int integ v(cos1) from=$&tstart to=$&tstop
  meas tran sin1_int integ v(sin1) from=$&tstart to=$&tstop
  meas tran cos2_int integ v(cos2) from=$&tstart to=$&tstop
  meas tran sin2_int integ v(sin2) from=$&tstart to=$&tstop
  let gain1_now = 20 * log10(2 / window * sqrt(cos1_int^2 + sin1_int^2) / emf_v)
  let gain2_now = 20 * log10(2 / window * sqrt(cos2_int^2 + sin2_int^2) / emf_v)
  set gain1_text = "$&gain1_now"
  set gain2_text = "$&gain2_now"
  setplot const
  destroy all
  let gain1 = $gain1_text
  let gain2 = $gain2_text
  if steps eq 0
    let reference1 = gain1
    let reference2 = gain2
    let limit1 = gain1 - 1
    let limit2 = gain2 - 1
  end
  if (ip1db_rfout1 gt 99) and (gain1 lt limit1)
    let ip1db_rfout1 = power_dbm - 1 + (limit1 - previous1) / (gain1 - previous1)
  end
  if (ip1db_rfout2 gt 99) and (gain2 lt limit2)
    let ip1db_rfout2 = power_dbm - 1 + (limit2 - previous2) / (gain2 - previous2)
  end
  echo "p1db: $&power_dbm dBm gains $&gain1 $&gain2 dB"
  if (found eq 0) and ((ip1db_rfout1 lt 99) or (ip1db_rfout2 lt 99))
    let found = 1
    let stop_dbm = power_dbm + 3
  end
  if found eq 1
    if power_dbm ge stop_dbm
      break
    end
  end
  let previous1 = gain1
  let previous2 = gain2
  let power_dbm = power_dbm + 1
  let steps = steps + 1
end

if found eq 1
  let small_gain_rfout1_db = reference1
  let small_gain_rfout2_db = reference2
  print small_gain_rfout1_db small_gain_rfout2_db
  let ip1db_dbm = ip1db_rfout1
  if ip1db_rfout2 lt ip1db_rfout1
    let ip1db_dbm = ip1db_rfout2
  end
  print ip1db_dbm
else
  echo "Error: no 1 dB compression up to +10 dBm; the p1db run is void"
end
.endc
.end
