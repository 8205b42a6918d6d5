CS/CD balun M1 current against the supply
.include mixer_rf_pair.sp

* M1's current is its source voltage over R1, so the change of the source
* voltage between the two supplies is the change of M1's current.
.param vdd_low = 1.08
.param vdd_high = 1.32
.csparam vdd_low = {vdd_low}
.csparam vdd_high = {vdd_high}

vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* source and load
vin emf 0 dc 0
rsource emf rfin 50
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

.control
* operating point at the low supply
alter vsupply dc = vdd_low
op
let v_source_low = v(xdut.source)
let idd_low_ma = -i(vsupply) * 1000
print v_source_low idd_low_ma
set source_low = "$&v_source_low"

* operating point at the high supply
alter vsupply dc = vdd_high
op
let v_source_high = v(xdut.source)
let idd_high_ma = -i(vsupply) * 1000
print v_source_high idd_high_ma

let im1_change_pct = 100 * (v_source_high / $source_low - 1)
print im1_change_pct
.endc
.end
