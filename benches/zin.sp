CS/CD balun least real part of the input impedance from 0.1 to 200 GHz
.include mixer_rf_pair.sp

* supply through the stated integration inductance
vsupply supply 0 {vdd}
lsupply supply vdd 0.3n

* RFIN is driven by a 1 A AC current, with no 50 Ohm source. RFIN has no DC path
* inside the block, so 1 GOhm through a 0 V sense source holds it at 0 V. The
* block's current is the drive less the sensed current, so the figure is the
* block's own impedance and the 1 GOhm path is removed from it exactly.
iin 0 rfin dc 0 ac 1
rdc rfin dcpath 1e9
vdc dcpath 0 0
xdut rfin rfout1 rfout2 vdd 0 cscd
xload rfout1 rfout2 mixer_rf_pair

.control
* Coarse sweep, 200 points a decade (1.16 % steps, both band edges included).
* It alone reads a dip 25 Ohm deep with Q up to 5 to within 0.1 Ohm; the
* block's own dip is broad (coarse and refined agree to 0.001 Ohm).
ac dec 200 1e8 2e11
set coarse = $curplot
let coarse_f = real(frequency)
let coarse_zr = real(v(rfin) / (1 - i(vdc)))
let points = length(coarse_zr)
let coarse_min = vecmin(coarse_zr)
let at = vecmax((coarse_zr le coarse_min) * vector(points))
let coarse_hz = coarse_f[at]
let low_hz = coarse_hz
let high_hz = coarse_hz
if at gt 0
  let low_hz = coarse_f[at - 1]
end
if at lt points - 1
  let high_hz = coarse_f[at + 1]
end
echo "zin: coarse least real part $&coarse_min Ohm at $&coarse_hz Hz"

* Refinement: the least real part of the coarse sweep is bracketed by its two
* neighbours, so a linear sweep of 201 points between them (steps of 0.012 % of
* the frequency) finds the bottom of that dip.
ac lin 201 $&low_hz $&high_hz
let fine_f = real(frequency)
let fine_zr = real(v(rfin) / (1 - i(vdc)))
let fine_min = vecmin(fine_zr)
let fine_at = vecmax((fine_zr le fine_min) * vector(length(fine_zr)))
let zin_real_min_ohm = fine_min
let zin_real_min_freq_hz = fine_f[fine_at]
let coarse_best = {$coarse}.coarse_min
if coarse_best lt fine_min
  let zin_real_min_ohm = coarse_best
  let zin_real_min_freq_hz = {$coarse}.coarse_hz
end
print zin_real_min_ohm zin_real_min_freq_hz
.endc
.end
