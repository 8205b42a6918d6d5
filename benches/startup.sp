CS/CD balun start-up from a discharged supply and from the zero-current state

* Two copies of the block start from 0 V with every node discharged, one with a
* 1 us supply ramp and one with a 1 ns ramp. A third copy starts with its supply
* up in the loop's zero-current state, with the PMOS gates ny at the supply and
* the start-up node nsu, nx, the cascode nodes nc and nm, ns, bias and gate at
* 0 V, and it is measured
* 0.8 to 1 us after release. Leakage alone can start the loop some microseconds
* later, so the early window is what tells a working start-up branch. Each output
* is loaded by the mixer RF-pair equivalent shunt at 5.8 GHz, because the load's
* own ideal sources do not start from zero.
vslow supply_slow 0 pwl(0 0 1u {vdd})
vfast supply_fast 0 pwl(0 0 1n {vdd})
vheld supply_held 0 {vdd}
vsteady supply_steady 0 {vdd}
xslow rfin_slow out1_slow out2_slow supply_slow 0 cscd
xfast rfin_fast out1_fast out2_fast supply_fast 0 cscd
xheld rfin_held out1_held out2_held supply_held 0 cscd
xsteady rfin_steady out1_steady out2_steady supply_steady 0 cscd
.ic v(xheld.ny)={vdd}
.ic v(xheld.nsu)=0
.ic v(xheld.nx)=0
.ic v(xheld.nc)=0
.ic v(xheld.nm)=0
.ic v(xheld.ns)=0
.ic v(xheld.bias)=0
.ic v(xheld.gate)=0

* source and load of each copy
rslow rfin_slow 0 50
rfast rfin_fast 0 50
rheld rfin_held 0 50
rsteady rfin_steady 0 50
rload1_slow out1_slow 0 4830
cload1_slow out1_slow 0 32.5f
rload2_slow out2_slow 0 4830
cload2_slow out2_slow 0 32.5f
rload1_fast out1_fast 0 4830
cload1_fast out1_fast 0 32.5f
rload2_fast out2_fast 0 4830
cload2_fast out2_fast 0 32.5f
rload1_held out1_held 0 4830
cload1_held out1_held 0 32.5f
rload2_held out2_held 0 4830
cload2_held out2_held 0 32.5f
rload1_steady out1_steady 0 4830
cload1_steady out1_steady 0 32.5f
rload2_steady out2_steady 0 4830
cload2_steady out2_steady 0 32.5f

.control
op
let idd_op_ma = -i(vsteady) * 1000
print idd_op_ma
set idd_op_text = "$&idd_op_ma"
set supply_text = "$&v(supply_steady)"

tran 1n 4u 0 1n
meas tran idd_slow_a avg i(vslow) from=3.5u to=4u
meas tran idd_fast_a avg i(vfast) from=3.5u to=4u
meas tran idd_held_a avg i(vheld) from=0.8u to=1u
let slow_pct = 100 * abs(-idd_slow_a * 1000 - $idd_op_text) / $idd_op_text
let fast_pct = 100 * abs(-idd_fast_a * 1000 - $idd_op_text) / $idd_op_text
let held_pct = 100 * abs(-idd_held_a * 1000 - $idd_op_text) / $idd_op_text

* A hold that did not reach ny would let the third copy start like the others.
let held_start_v = v(xheld.ny)[0]
if held_start_v lt 0.99 * $supply_text
  let held_pct = 100
end
let startup_error_pct = slow_pct
if fast_pct gt startup_error_pct
  let startup_error_pct = fast_pct
end
if held_pct gt startup_error_pct
  let startup_error_pct = held_pct
end
print slow_pct fast_pct held_pct held_start_v startup_error_pct
.endc
.end
