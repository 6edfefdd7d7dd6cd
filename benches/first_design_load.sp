* First design load of boothenc: one decoder input taken as the gates of an
* sg13_lv_nmos of 0.74 um and an sg13_lv_pmos of 1.12 um, charge over swing

* Run it with ngspice -b from a folder whose .spiceinit loads the kit's OSDI
* models (typ_1p20V_25C as written).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 0.1n 0 0.1667n {vdd} 1.1n {vdd} 1.1667n 0)
XLn 0 in 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLp vdd in vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.tran 1p 2n
.control
run
meas tran q_rise integ i(Vin) from=0.05n to=1.05n
meas tran q_fall integ i(Vin) from=1.05n to=2n
let c_rise = -q_rise / 1.2
let c_fall = q_fall / 1.2
print c_rise c_fall
.endc
.end
