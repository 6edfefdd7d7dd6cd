* ppdec_tg against sg13g2_mux2_1 into sg13g2_xor2_1, 5 fF on PP

* Run it with ngspice -b from a folder whose .spiceinit loads the kit's OSDI
* models. The corner below is typ_1p20V_25C, and mos_ss, 125 and 1.08 give
* slow_1p08V_125C.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

.include ../cells/ppdec_tg/ppdec_tg.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* 40 ps and 60 ps from 20 to 80 % are 66.7 and 100 ps from rail to rail
.param ramp = {vdd > 1.15 ? 66.7p : 100p}
.param t1=0.3n t2=1.8n

* levels before the first edge, and the pin that toggles
.param a=0 am=0 x=1 z=1 neg=0
.param ta=0 tam=0 tx=0 tz=0 tneg=0
.func lvl(p) {p * vdd}
.func nxt(p, t) {abs(p - t) * vdd}

Vdd vdd 0 {vdd}

* ppdec_tg
Va a 0 pwl(0 {lvl(a)} {t1} {lvl(a)} {t1+ramp} {nxt(a,ta)} {t2} {nxt(a,ta)} {t2+ramp} {lvl(a)})
Vam am 0 pwl(0 {lvl(am)} {t1} {lvl(am)} {t1+ramp} {nxt(am,tam)} {t2} {nxt(am,tam)} {t2+ramp} {lvl(am)})
Vx x 0 pwl(0 {lvl(x)} {t1} {lvl(x)} {t1+ramp} {nxt(x,tx)} {t2} {nxt(x,tx)} {t2+ramp} {lvl(x)})
Vxb xb 0 pwl(0 {lvl(1-x)} {t1} {lvl(1-x)} {t1+ramp} {nxt(1-x,tx)} {t2} {nxt(1-x,tx)} {t2+ramp} {lvl(1-x)})
Vz z 0 pwl(0 {lvl(z)} {t1} {lvl(z)} {t1+ramp} {nxt(z,tz)} {t2} {nxt(z,tz)} {t2+ramp} {lvl(z)})
Vzb zb 0 pwl(0 {lvl(1-z)} {t1} {lvl(1-z)} {t1+ramp} {nxt(1-z,tz)} {t2} {nxt(1-z,tz)} {t2+ramp} {lvl(1-z)})
Vneg neg 0 pwl(0 {lvl(neg)} {t1} {lvl(neg)} {t1+ramp} {nxt(neg,tneg)} {t2} {nxt(neg,tneg)} {t2+ramp} {lvl(neg)})
Vnegb negb 0 pwl(0 {lvl(1-neg)} {t1} {lvl(1-neg)} {t1+ramp} {nxt(1-neg,tneg)} {t2} {nxt(1-neg,tneg)} {t2+ramp} {lvl(1-neg)})
Xdut a am x xb z zb neg negb pp vdd 0 ppdec_tg
Cpp pp 0 5f

* kit composition, selecting AM on XB
Vka ka 0 pwl(0 {lvl(a)} {t1} {lvl(a)} {t1+ramp} {nxt(a,ta)} {t2} {nxt(a,ta)} {t2+ramp} {lvl(a)})
Vkam kam 0 pwl(0 {lvl(am)} {t1} {lvl(am)} {t1+ramp} {nxt(am,tam)} {t2} {nxt(am,tam)} {t2+ramp} {lvl(am)})
Vkxb kxb 0 pwl(0 {lvl(1-x)} {t1} {lvl(1-x)} {t1+ramp} {nxt(1-x,tx)} {t2} {nxt(1-x,tx)} {t2+ramp} {lvl(1-x)})
Vkneg kneg 0 pwl(0 {lvl(neg)} {t1} {lvl(neg)} {t1+ramp} {nxt(neg,tneg)} {t2} {nxt(neg,tneg)} {t2+ramp} {lvl(neg)})
Xmux kmux ka kam kxb vdd 0 sg13g2_mux2_1
Xxor kpp kmux kneg vdd 0 sg13g2_xor2_1
Ckpp kpp 0 5f

.control
* Each case is six digits, the toggled pin (1 A, 2 AM, 3 NEG, 4 X, 5 Z)
* followed by A, AM, X, Z and NEG before the first edge. The toggled pin
* starts low, rises at t1 and falls at t2, and its complement moves with it.
set cases = ( 100110 100111 101110 101111 200010 200011 210010 210011 )
set cases = ( $cases 300110 301110 310110 311110 300010 301010 310010 311010 )
set cases = ( $cases 300000 301000 310000 311000 )
set cases = ( $cases 400010 400011 401010 401011 410010 410011 411010 411011 )
set cases = ( $cases 500000 500001 501000 501001 510000 510001 511000 511001 )
set pins = ( a am neg x z )
set pairs = ( - - negb xb zb )
set kits = ( ka kam kneg kxb - )

foreach code $cases
    let code = $code
    let pin = floor(code / 100000)
    let level = floor(code / 10^(4 - vector(5))) % 10
    let toggle = pin eq vector(5) + 1
    set levels = ( $&level )
    set toggles = ( $&toggle )
    alterparam a=$levels[1]
    alterparam am=$levels[2]
    alterparam x=$levels[3]
    alterparam z=$levels[4]
    alterparam neg=$levels[5]
    alterparam ta=$toggles[1]
    alterparam tam=$toggles[2]
    alterparam tneg=$toggles[3]
    alterparam tx=$toggles[4]
    alterparam tz=$toggles[5]
    set index = $&pin
    set in = $pins[$index]
    set pair = $pairs[$index]
    set kin = $kits[$index]
    set outs = ( pp kpp )
    if pin eq 5
        set outs = ( pp )
    end
    reset
    tran 1p 3.3n

    let half = v(vdd)[0] / 2
    echo "case $in A=$levels[1] AM=$levels[2] X=$levels[3] Z=$levels[4] NEG=$levels[5]"

    * delay of each output edge, from the toggled pin's 50 % to the output's
    foreach out $outs
        meas tran before find v($out) at=0.29n
        meas tran after find v($out) at=1.79n
        let switched = abs(after - before) gt half
        if switched
            meas tran first trig v($in) val=$&half cross=1 targ v($out) val=$&half cross=1
            meas tran second trig v($in) val=$&half td=1.79n cross=1 targ v($out) val=$&half td=1.79n cross=1
            let first = floor(first * 1e13 + 0.5) / 10
            let second = floor(second * 1e13 + 0.5) / 10
            if before lt half
                echo "delay $out $in rise $&first fall $&second"
            else
                echo "delay $out $in rise $&second fall $&first"
            end
        else
            echo "delay $out $in none"
        end

        * a glitch shows as more mid-rail crossings than the two edges give
        let high = v($out) gt half
        let count = length(high)
        let crossings = floor(mean(abs(high[1,count-1] - high[0,count-2])) * (count - 1) + 0.5)
        if crossings ne 2 * switched
            echo "glitch $out $in $&crossings crossings"
        end
    end

    * input capacitance, charge over swing on each pin's rising edge
    meas tran charge integ i(v$in) from=0.29n to=1.79n
    let cin = floor(-charge / (2 * half) * 1e17 + 0.5) / 100
    echo "cin pp $in $&cin"
    if pin ge 3
        meas tran charge integ i(v$pair) from=1.79n to=3.29n
        let cin = floor(-charge / (2 * half) * 1e17 + 0.5) / 100
        echo "cin pp $pair $&cin"
    end
    if pin lt 5
        if pin eq 4
            meas tran charge integ i(v$kin) from=1.79n to=3.29n
        else
            meas tran charge integ i(v$kin) from=0.29n to=1.79n
        end
        let cin = floor(-charge / (2 * half) * 1e17 + 0.5) / 100
        echo "cin kpp $kin $&cin"
    end
    destroy all
end
.endc

.end
