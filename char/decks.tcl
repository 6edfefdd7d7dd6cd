# ngspice decks of the characteriser

namespace eval fbs::decks {
    # rail tolerance of a settled output, as a share of vdd
    variable settled 0.02
}

proc fbs::decks::header {title corner netlist} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [join [list \
        "* $title" \
        ".lib $models mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include \"$netlist\"" \
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"] \n]
}

# Instance line and supplies; ports in the schematic's order
proc fbs::decks::instance {cell ports vdd} {
    set nodes [lmap port $ports {string tolower $port}]
    return [join [list \
        "xdut $nodes $cell" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0"] \n]
}

# Times of one grid point: the input rises at t1 and falls at t2, each ramp
# taking the 20-80 % transition over 0.6; each window leaves room for the
# slowest output to settle.
proc fbs::decks::schedule {slew load vdd} {
    set ramp [expr {$slew / 0.6}]
    set window [expr {(1.2 + $ramp + 15.0 * $load) * ($vdd < 1.15 ? 1.5 : 1.0)}]
    set t1 0.2
    set t2 [format %.6g [expr {$t1 + $ramp + $window}]]
    set end [format %.6g [expr {$t2 + $ramp + $window}]]
    set ramp [format %.6g $ramp]
    return [dict create ramp $ramp t1 $t1 t2 $t2 end $end]
}

# One deck for one input and side state, looping over the grid. Every output
# that switches is measured on both edges, with the same load on all outputs.
proc fbs::decks::event {cell ports corner netlist inputs event slews loads} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set pin [dict get $event pin]
    set node [string tolower $pin]
    set lines [list [header "$cell $pin [dict get $event side]" $corner $netlist] \
        [instance $cell $ports $vdd]]

    set complement ""
    if {[dict exists $event complement]} {
        set complement [dict get $event complement]
    }
    foreach input $inputs value [dict get $event values] {
        if {$input eq $pin || $input eq $complement} continue
        lappend lines "v[string tolower $input] [string tolower $input] 0 [expr {$value ? $vdd : 0}]"
    }
    lappend lines "vin $node 0 pwl(0 0 1 0)"
    if {$complement ne ""} {
        lappend lines "vinc [string tolower $complement] 0 pwl(0 $vdd 1 $vdd)"
    }
    foreach output [output_nodes $ports $event] {
        lappend lines "cl_$output $output 0 1f"
    }

    lappend lines .control
    set index 0
    foreach slew $slews {
        set column 0
        foreach load $loads {
            set times [schedule $slew $load $vdd]
            dict with times {}
            set rise [list 0 0 ${t1}n 0 [expr {$t1 + $ramp}]n $vdd ${t2}n $vdd [expr {$t2 + $ramp}]n 0]
            lappend lines "alter @vin\[pwl\] = \[ $rise \]"
            if {$complement ne ""} {
                set fall [list 0 $vdd ${t1}n $vdd [expr {$t1 + $ramp}]n 0 ${t2}n 0 [expr {$t2 + $ramp}]n $vdd]
                lappend lines "alter @vinc\[pwl\] = \[ $fall \]"
            }
            foreach output [output_nodes $ports $event] {
                lappend lines "alter cl_$output = ${load}p"
            }
            lappend lines \
                "tran [format %.4g [expr {min(0.01, $ramp / 20.0)}]]n [expr {$end + 0.05}]n 0 10p"

            set names {}
            foreach {edge start stop direction} [list a $t1 $t2 rise b $t2 $end fall] {
                lappend lines \
                    "meas tran q_$edge integ i(vvdd) from=${start}n to=${stop}n" \
                    "meas tran i_$edge find i(vvdd) at=${start}n" \
                    "meas tran c_$edge integ i(vin) from=${start}n to=${stop}n"
                lappend names q_$edge i_$edge c_$edge
                if {$complement ne ""} {
                    lappend lines "meas tran k_$edge integ i(vinc) from=${start}n to=${stop}n"
                    lappend names k_$edge
                }
                foreach {output way} [dict get $event outputs] {
                    set out [string tolower $output]
                    if {$edge eq "b"} { set way [expr {$way eq "rise" ? "fall" : "rise"}] }
                    set from [expr {$way eq "rise" ? $low : $high}]
                    set to [expr {$way eq "rise" ? $high : $low}]
                    lappend lines \
                        "meas tran d_${edge}_$out trig v($node) val=$half $direction=1 td=${start}n targ v($out) val=$half $way=1 td=${start}n" \
                        "meas tran s_${edge}_$out trig v($out) val=$from $way=1 td=${start}n targ v($out) val=$to $way=1 td=${start}n" \
                        "meas tran v_${edge}_$out find v($out) at=${stop}n"
                    lappend names d_${edge}_$out s_${edge}_$out v_${edge}_$out
                }
            }
            lappend lines "meas tran i_end find i(vvdd) at=${end}n"
            lappend names i_end
            lappend lines "echo \"FBS $index $column [join [lmap name $names {string cat $name "=\$&" $name}]]\""
            incr column
        }
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

proc fbs::decks::output_nodes {ports event} {
    set nodes {}
    foreach {output way} [dict get $event outputs] {
        lappend nodes [string tolower $output]
    }
    return $nodes
}

# Static supply current at every legal input state
proc fbs::decks::leakage {cell ports corner netlist description} {
    set vdd [dict get $corner vdd]
    set inputs [dict get $description inputs]
    set lines [list [header "$cell leakage" $corner $netlist] [instance $cell $ports $vdd]]
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 0"
    }
    lappend lines .control
    set index 0
    foreach state [fbs::describe::states $description] {
        foreach input $inputs value [lindex $state 1] {
            lappend lines "alter v[string tolower $input] dc=[expr {$value ? $vdd : 0}]"
        }
        lappend lines op "let ileak = i(vvdd)" "echo \"FBS $index i=\$&ileak\""
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}
