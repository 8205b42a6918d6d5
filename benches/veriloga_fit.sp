CS/CD balun port impedances at f0 for the Verilog-A fit
.include mixer_rf_pair.sp

* carrier frequency, overridden by a run parameter
.param f0 = 5.8e9
.csparam f0 = {f0}

* supply through the stated integration inductance
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* source, block and load as in the ac bench, with a 0 V sense source and a
* test current source at each output
vin emf 0 dc 0 ac 1
rsource emf rfin 50
xdut rfin rfout1 rfout2 vdd 0 cscd
vsense1 rfout1 load1 0
vsense2 rfout2 load2 0
itest1 0 rfout1 dc 0 ac 0
itest2 0 rfout2 dc 0 ac 0
xload load1 load2 mixer_rf_pair

.control
let f0_hz = f0
print f0_hz

* supply current
op
let idd_ma = -i(vsupply) * 1000
print idd_ma

* input impedance and each load in place, driven from the source
ac lin 1 $&f0 $&f0
let zin = v(rfin) * 50 / (v(emf) - v(rfin))
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
let zload1 = v(rfout1) / i(vsense1)
let zload2 = v(rfout2) / i(vsense2)
let zload1_re_ohm = real(zload1)
let zload1_im_ohm = imag(zload1)
let zload2_re_ohm = real(zload2)
let zload2_im_ohm = imag(zload2)
print zin_re_ohm zin_im_ohm zload1_re_ohm zload1_im_ohm zload2_re_ohm zload2_im_ohm

* each output's own impedance, the source held at 0 V behind 50 Ohm; the block
* takes the test current less what the load draws
alter @vin[acmag] = 0
alter @itest1[acmag] = 1
ac lin 1 $&f0 $&f0
let zout1 = v(rfout1) / (1 - i(vsense1))
let zout1_re_ohm = real(zout1)
let zout1_im_ohm = imag(zout1)
print zout1_re_ohm zout1_im_ohm
alter @itest1[acmag] = 0
alter @itest2[acmag] = 1
ac lin 1 $&f0 $&f0
let zout2 = v(rfout2) / (1 - i(vsense2))
let zout2_re_ohm = real(zout2)
let zout2_im_ohm = imag(zout2)
print zout2_re_ohm zout2_im_ohm
.endc
.end
