CS/CD balun noise figure and dynamic range
.include mixer_rf_pair.sp

* carrier frequency, overridden by a run parameter
.param f0 = 5.8e9
.csparam f0 = {f0}

* supply through the stated integration inductance
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* The source resistor is noiseless and its 4 k T0 Rs is added below, because
* ngspice-45 heats a resistor given its own temp to 317 K.
vin emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

.control
let f0_hz = f0
print f0_hz
op
set supply_v = "$&v(vdd)"

* spot noise figure of each output
noise v(rfout1) vin lin 1 $&f0 $&f0
let nf_rfout1_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_rfout1_db
set nf1 = "$&nf_rfout1_db"
noise v(rfout2) vin lin 1 $&f0 $&f0
let nf_rfout2_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_rfout2_db
let nf_worst_db = nf_rfout2_db
if $nf1 gt nf_rfout2_db
  let nf_worst_db = $nf1
end
print nf_worst_db

* output noise integrated from 1 MHz to 1 THz
noise v(rfout1) vin dec 20 1e6 1e12
let onoise_rfout1_v = onoise_total
print onoise_rfout1_v
set on1 = "$&onoise_rfout1_v"
noise v(rfout2) vin dec 20 1e6 1e12
let onoise_rfout2_v = onoise_total
print onoise_rfout2_v

* full swing of VDD peak to peak against the noisier output
let noisier_v = onoise_rfout2_v
if $on1 gt onoise_rfout2_v
  let noisier_v = $on1
end
let dr_db = 10 * log10($supply_v * $supply_v / 8 / (noisier_v * noisier_v))
print dr_db
.endc
.end
