* Clock to PP with the B bits registered (A) and with the encoded controls registered (B)

* Run it with ngspice -b from a folder whose .spiceinit loads the kit's OSDI
* models. The corner below is typ_1p20V_25C, and mos_ss, 125 and 1.08 give
* slow_1p08V_125C.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

.include ../cells/boothenc/boothenc.spice
.include ../cells/ppdec_tg/ppdec_tg.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option klu method=gear reltol=1e-3 chgtol=1e-16

* 40 ps and 60 ps from 20 to 80 % are 66.7 and 100 ps from rail to rail
.param ramp = {vdd > 1.15 ? 66.7p : 100p}

* ppdec_tg pin capacitances of the typ library; the slow ones are within 2 %
.param cx=6.58f cxb=6.98f cz=4.80f czb=5.77f cneg=5.75f cnegb=5.86f
.param bits=8

* B before the first launch, B after it, and a[j-1] at the far-end bit
.param b1from=0 b0from=1 bmfrom=1 b1to=0 b0to=0 bmto=0 am=1

* Rising clock edges at 1, 5 and 9 ns: the first loads the old B, the
* second launches old to new and the third new back to old. B moves at 2
* and 6 ns, so the encoder of B has settled long before each launch.

Vdd vdd 0 {vdd}
Vclock clock 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3n-ramp/2} {vdd} {3n+ramp/2} 0
+ {5n-ramp/2} 0 {5n+ramp/2} {vdd} {7n-ramp/2} {vdd} {7n+ramp/2} 0
+ {9n-ramp/2} 0 {9n+ramp/2} {vdd} {11n-ramp/2} {vdd} {11n+ramp/2} 0)
Vb1 b1 0 pwl(0 {b1from*vdd} 2n {b1from*vdd} {2n+ramp} {b1to*vdd} 6n {b1to*vdd} {6n+ramp} {b1from*vdd})
Vb0 b0 0 pwl(0 {b0from*vdd} 2n {b0from*vdd} {2n+ramp} {b0to*vdd} 6n {b0to*vdd} {6n+ramp} {b0from*vdd})
Vbm bm 0 pwl(0 {bmfrom*vdd} 2n {bmfrom*vdd} {2n+ramp} {bmto*vdd} 6n {bmto*vdd} {6n+ramp} {bmfrom*vdd})
Va a 0 0
Vam am 0 {am*vdd}

* A: clock stand-in
Xspinea1 spine_a clock vdd 0 sg13g2_inv_4
Xspinea2 clock_a spine_a vdd 0 sg13g2_inv_4

* A: B register
Xregb1 b1_a clock_a b1 vdd vdd 0 sg13g2_dfrbpq_2
Xregb0 b0_a clock_a b0 vdd vdd 0 sg13g2_dfrbpq_2
Xregbm bm_a clock_a bm vdd vdd 0 sg13g2_dfrbpq_2

* A: b(2i+1) is also b(2i-1) of the row above, b(2i-1) also b(2i+1) of the
* row below; their outputs carry a lumped row
Xabove 0 0 b1_a neg_up negb_up x_up xb_up z_up zb_up vdd 0 boothenc
Xbelow bm_a 0 0 neg_dn negb_dn x_dn xb_dn z_dn zb_dn vdd 0 boothenc
Cnegup neg_up 0 {(bits+1)*cneg}
Cnegbup negb_up 0 {(bits+1)*cnegb}
Cxup x_up 0 {(bits+1)*cx}
Cxbup xb_up 0 {(bits+1)*cxb}
Czup z_up 0 {(bits+1)*cz}
Czbup zb_up 0 {(bits+1)*czb}
Cnegdn neg_dn 0 {(bits+1)*cneg}
Cnegbdn negb_dn 0 {(bits+1)*cnegb}
Cxdn x_dn 0 {(bits+1)*cx}
Cxbdn xb_dn 0 {(bits+1)*cxb}
Czdn z_dn 0 {(bits+1)*cz}
Czbdn zb_dn 0 {(bits+1)*czb}

* A: encoder into the row
Xenca b1_a b0_a bm_a neg_a negb_a x_a xb_a z_a zb_a vdd 0 boothenc
Cnega neg_a 0 {bits*cneg}
Cnegba negb_a 0 {bits*cnegb}
Cxa x_a 0 {bits*cx}
Cxba xb_a 0 {bits*cxb}
Cza z_a 0 {bits*cz}
Czba zb_a 0 {bits*czb}
Xbita a am x_a xb_a z_a zb_a neg_a negb_a pp_a vdd 0 ppdec_tg
Cppa pp_a 0 5f

* B: clock stand-in
Xspineb1 spine_b clock vdd 0 sg13g2_inv_4
Xspineb2 clock_b spine_b vdd 0 sg13g2_inv_4

* B: encoder ahead of the register
Xencb b1 b0 bm next_neg next_negb next_x next_xb next_z next_zb vdd 0 boothenc

* B: control register into the row
Xregneg neg_b clock_b next_neg vdd vdd 0 sg13g2_dfrbpq_2
Xregnegb negb_b clock_b next_negb vdd vdd 0 sg13g2_dfrbpq_2
Xregx x_b clock_b next_x vdd vdd 0 sg13g2_dfrbpq_2
Xregxb xb_b clock_b next_xb vdd vdd 0 sg13g2_dfrbpq_2
Xregz z_b clock_b next_z vdd vdd 0 sg13g2_dfrbpq_2
Xregzb zb_b clock_b next_zb vdd vdd 0 sg13g2_dfrbpq_2
Cnegb neg_b 0 {bits*cneg}
Cnegbb negb_b 0 {bits*cnegb}
Cxb x_b 0 {bits*cx}
Cxbb xb_b 0 {bits*cxb}
Czb z_b 0 {bits*cz}
Czbb zb_b 0 {bits*czb}
Xbitb a am x_b xb_b z_b zb_b neg_b negb_b pp_b vdd 0 ppdec_tg
Cppb pp_b 0 5f

.control
* Each case is 1, then B before (b1 b0 bm), B after, and a[j-1]. a[j] is 0,
* and a[j-1] is chosen so that PP switches on both launches.
set cases = ( 10110001 10001010 10001000 )
set nodes_a = ( clock_a b1_a b0_a bm_a neg_a negb_a x_a xb_a z_a zb_a pp_a )
set nodes_b = ( clock_b neg_b negb_b x_b xb_b z_b zb_b pp_b )
set launches = ( 5 9 )

foreach code $cases
    let code = $code
    let digit = floor(code / 10^(6 - vector(7))) % 10
    set digits = ( $&digit )
    alterparam b1from=$digits[1]
    alterparam b0from=$digits[2]
    alterparam bmfrom=$digits[3]
    alterparam b1to=$digits[4]
    alterparam b0to=$digits[5]
    alterparam bmto=$digits[6]
    alterparam am=$digits[7]
    reset
    tran 1p 11.5n 0 5p

    let half = v(vdd)[0] / 2
    let count = length(time)
    foreach launch $launches
        if $launch eq 5
            echo "case $digits[1]$digits[2]$digits[3] to $digits[4]$digits[5]$digits[6] AM=$digits[7]"
        else
            echo "case $digits[4]$digits[5]$digits[6] to $digits[1]$digits[2]$digits[3] AM=$digits[7]"
        end
        let start = $launch * 1e-9 - 0.5e-9
        let stop = $launch * 1e-9 + 1.9e-9

        * from CLK at 50 % to each node's last 50 % crossing within the window
        foreach out $nodes_a $nodes_b
            let high = v($out) gt half
            let edges = abs(high[1,count-1] - high[0,count-2])
            let inside = (time[1,count-1] gt start) * (time[1,count-1] lt stop)
            let crossings = floor(mean(edges * inside) * (count - 1) + 0.5)
            if crossings gt 0
                meas tran delay trig v(clock) val=$&half td=$&start rise=1 targ v($out) val=$&half td=$&start cross=$&crossings
                let delay = floor(delay * 1e13 + 0.5) / 10
                echo "arrival $out $&delay crossings $&crossings"
            else
                echo "arrival $out none"
            end
        end
    end
    destroy all
end
.endc

.end
