CS/CD balun bias point for the bias study
.include mixer_rf_pair.sp

* Runs on a study netlist only: the study writer puts the 0 V source vm1 in
* series with M1's drain, so that M1's current is read without device probes.
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

vin emf 0 dc 0
rsource emf rfin 50
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

.control
op
let idd_ma = -i(vsupply) * 1000
let im1_ma = i(v.xdut.vm1) * 1000
let ibias_ma = idd_ma - im1_ma
let v_source = v(xdut.source)
let v_drain = v(xdut.drain)
let v_gate = v(xdut.gate)
let v_bias = v(xdut.bias)
let feed_drop_v = v(vdd) - v(xdut.bias)
print idd_ma im1_ma ibias_ma v_source v_drain v_gate v_bias feed_drop_v
.endc
.end
