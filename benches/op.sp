CS/CD balun operating point
.include mixer_rf_pair.sp

* supply through the stated integration inductance
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* source and load
vin emf 0 dc 0
rsource emf rfin 50
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

.control
op
let idd_ma = -i(vsupply) * 1000
let v_source = v(xdut.source)
let v_drain = v(xdut.drain)
let v_gate = v(xdut.gate)
print idd_ma v_source v_drain v_gate
.endc
.end
