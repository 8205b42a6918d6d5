v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cscd.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=p1 lab=rfin}
C {lab_pin.sym} 100 -20 0 1 {name=p2 lab=rfout1}
C {lab_pin.sym} 100 20 0 1 {name=p3 lab=rfout2}
C {lab_pin.sym} 0 -80 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=p5 lab=0}
C {vsource.sym} -400 -200 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -230 0 0 {name=p6 lab=supply}
C {lab_pin.sym} -400 -170 0 0 {name=p7 lab=0}
C {ind.sym} -300 -200 0 0 {name=lsupply m=1 value=0.3n}
C {lab_pin.sym} -300 -230 0 0 {name=p8 lab=supply}
C {lab_pin.sym} -300 -170 0 0 {name=p9 lab=vdd}
C {vsource.sym} -400 100 0 0 {name=vin value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -400 70 0 0 {name=p10 lab=emf}
C {lab_pin.sym} -400 130 0 0 {name=p11 lab=0}
C {res.sym} -300 100 0 0 {name=rsource value=50 m=1}
C {lab_pin.sym} -300 70 0 0 {name=p12 lab=emf}
C {lab_pin.sym} -300 130 0 0 {name=p13 lab=rfin}
C {code_shown.sym} 200 -200 0 0 {name=bench only_toplevel=false value="
.param f0 = 5.8e9
.csparam f0 = \{f0\}
xload rfout1 rfout2 mixer_rf_pair
.control
ac lin 1 $&f0 $&f0
let gain_rfout1_db = db(v(rfout1) / v(rfin))
let gain_rfout2_db = db(v(rfout2) / v(rfin))
print gain_rfout1_db gain_rfout2_db
.endc
"}
