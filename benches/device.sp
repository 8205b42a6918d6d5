CS/CD balun device operating points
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
* print the first finger of M1, as every finger has the same bias
let m1_id_a = @n.xdut.xm1_1.nsg13_lv_nmos[ids]
let m1_gm_s = @n.xdut.xm1_1.nsg13_lv_nmos[gm]
let m1_gds_s = @n.xdut.xm1_1.nsg13_lv_nmos[gds]
let m1_vth_v = @n.xdut.xm1_1.nsg13_lv_nmos[vth]
let m1_vdsat_v = @n.xdut.xm1_1.nsg13_lv_nmos[vdss]
let m1_vds_v = @n.xdut.xm1_1.nsg13_lv_nmos[vds]
let m1_vgs_v = @n.xdut.xm1_1.nsg13_lv_nmos[vgs]
print m1_id_a m1_gm_s m1_gds_s m1_vth_v m1_vdsat_v m1_vds_v m1_vgs_v
.endc
.end
