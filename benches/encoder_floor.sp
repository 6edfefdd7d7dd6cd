* Floor of the encoder's delay: one, two and three inverting stages into a driver

* Run it with ngspice -b from a folder whose .spiceinit loads the kit's OSDI
* models. The corner below is typ_1p20V_25C, and mos_ss, 125 and 1.08 give
* slow_1p08V_125C.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.option method=gear reltol=1e-3

* 40 ps and 60 ps from 20 to 80 % are 66.7 and 100 ps from rail to rail
.param ramp = {vdd > 1.15 ? 66.7p : 100p}

* the encoder bench's design load of X: nine ppdec_tg inputs of 6.58 fF and
* the Metal3 between them, lumped
.param cload = {9 * 6.58f + 2.3f}

Vdd vdd 0 {vdd}
Vin src 0 pwl(0 0 200p 0 {200p + ramp} {vdd} 1200p {vdd} {1200p + ramp} 0)

* register stand-in, as in the encoder bench
XMs1n s1 src 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMs1p s1 src vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMs2n b s1 0 0 sg13_lv_nmos w=1.48u l=0.13u
XMs2p b s1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u

* one stage: a two-finger driver on the pin
XMd1n one b 0 0 sg13_lv_nmos w=1.80u l=0.13u
XMd1p one b vdd vdd sg13_lv_pmos w=2.48u l=0.13u
C1 one 0 {cload}

* two stages: a small inverter, then the driver
XMi2n m b 0 0 sg13_lv_nmos w=0.50u l=0.13u
XMi2p m b vdd vdd sg13_lv_pmos w=0.70u l=0.13u
XMd2n two m 0 0 sg13_lv_nmos w=1.80u l=0.13u
XMd2p two m vdd vdd sg13_lv_pmos w=2.48u l=0.13u
C2 two 0 {cload}

* three stages: two inverters, then the driver
XMi3n m3 b 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMi3p m3 b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMj3n n3 m3 0 0 sg13_lv_nmos w=0.70u l=0.13u
XMj3p n3 m3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XMd3n three n3 0 0 sg13_lv_nmos w=1.80u l=0.13u
XMd3p three n3 vdd vdd sg13_lv_pmos w=2.48u l=0.13u
C3 three 0 {cload}

.tran 1p 2400p
.meas tran one_fall trig v(b) val='vdd/2' rise=1 targ v(one) val='vdd/2' fall=1
.meas tran one_rise trig v(b) val='vdd/2' fall=1 targ v(one) val='vdd/2' rise=1
.meas tran two_rise trig v(b) val='vdd/2' rise=1 targ v(two) val='vdd/2' rise=1
.meas tran two_fall trig v(b) val='vdd/2' fall=1 targ v(two) val='vdd/2' fall=1
.meas tran three_fall trig v(b) val='vdd/2' rise=1 targ v(three) val='vdd/2' fall=1
.meas tran three_rise trig v(b) val='vdd/2' fall=1 targ v(three) val='vdd/2' rise=1
.end
