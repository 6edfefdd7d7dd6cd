# Tests of the encoder bench's post-processing

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches boothenc_load_post.tcl]

# Ideal encoder waveforms for the bench's walk: inputs switch at the start of
# each state with a linear ramp, and every output follows its reference value
# $delay later with the same ramp. Each tweak {OUT t1 t2 v} forces an output
# to v between t1 and t2.
proc synthetic {vdd delay {tweaks {}}} {
    set period 600e-12
    set start 500e-12
    set ramp 66.7e-12
    set step 5e-12
    set walk [fbs::walk::states]
    set end [expr {$start + $period * [llength $walk]}]
    set rows {}
    for {set t 0.0} {$t <= $end + 1e-15} {set t [expr {$t + $step}]} {
        set row [list $t]
        foreach bit {2 1 0} {
            lappend row [level $walk $t $start $period $ramp $vdd \
                [list apply {{state bit} {expr {($state >> $bit) & 1}}} ] $bit 0]
        }
        foreach out {NEG NEGB X XB Z ZB} {
            set value [level $walk $t $start $period $ramp $vdd \
                [list apply {{state out} {
                    set b [list [expr {($state >> 2) & 1}] [expr {($state >> 1) & 1}] [expr {$state & 1}]]
                    dict get [fbs::ref::encode {*}$b] $out}}] $out $delay]
            foreach tweak $tweaks {
                lassign $tweak name t1 t2 forced
                if {$name eq $out && $t >= $t1 && $t <= $t2} { set value $forced }
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

# Level at time t of a signal whose logic value in each state is
# [{*}$function $state $arg], switching $delay after each state starts.
proc level {walk t start period ramp vdd function arg delay} {
    set index [expr {int(floor(($t - $start - $delay) / $period)) + 1}]
    if {$index < 0} { set index 0 }
    if {$index >= [llength $walk]} { set index [expr {[llength $walk] - 1}] }
    set now [{*}$function [lindex $walk $index] $arg]
    set before [expr {$index > 0 ? [{*}$function [lindex $walk [expr {$index - 1}]] $arg] : $now}]
    set since [expr {$t - $start - $delay - ($index - 1) * $period}]
    if {$index == 0 || $since >= $ramp || $now == $before} {
        return [expr {$now * $vdd}]
    }
    return [expr {($before + ($now - $before) * $since / $ramp) * $vdd}]
}

proc write_rows {path rows} {
    set channel [open $path w]
    puts $channel "time v(b2i1) v(b2i) v(b2im1) v(neg) v(negb) v(x) v(xb) v(z) v(zb)"
    foreach row $rows { puts $channel $row }
    close $channel
}

set ideal [synthetic 1.2 100e-12]

test post-1.1 {an ideal encoder has no level miss and no skew} -body {
    set result [fbs::encbench::analyse $ideal 1.2 600e-12 500e-12]
    list [dict get $result misses] [format %.1f [dict get $result worst_skew]] \
        [dict get $result glitches]
} -result {{} 0.0 0}

test post-1.2 {arrival is the hand-computed 50 % to 50 % delay} -body {
    # inputs and outputs share a ramp, so 50 % to 50 % is exactly the delay
    set result [fbs::encbench::analyse $ideal 1.2 600e-12 500e-12]
    set first [lindex [dict get $result report] 0]
    regexp {X ([0-9.]+)} $first -> x
    format %.1f $x
} -result 100.0

test post-1.3 {a level 10.5 % from its rail is a miss, 9.5 % is not} -body {
    # state 001 is the walk's second state (500 to 1100 ps); X is high there
    set near [synthetic 1.2 100e-12 [list [list X 1000e-12 1100e-12 [expr {1.2 * 0.905}]]]]
    set past [synthetic 1.2 100e-12 [list [list X 1000e-12 1100e-12 [expr {1.2 * 0.895}]]]]
    list [llength [dict get [fbs::encbench::analyse $near 1.2 600e-12 500e-12] misses]] \
        [llength [dict get [fbs::encbench::analyse $past 1.2 600e-12 500e-12] misses]]
} -result {0 1}

test post-1.4 {worst level is the larger of two unequal misses, in either order} -body {
    # X is high in state 001 (500 to 1100 ps) and XB high in 000 (to 500 ps)
    set first_larger [synthetic 1.2 100e-12 \
        [list {XB 400e-12 500e-12 0.5} {X 1000e-12 1100e-12 0.9}]]
    set second_larger [synthetic 1.2 100e-12 \
        [list {XB 400e-12 500e-12 0.9} {X 1000e-12 1100e-12 0.5}]]
    list [format %.1f [dict get [fbs::encbench::analyse $first_larger 1.2 600e-12 500e-12] worst_pct]] \
        [format %.1f [dict get [fbs::encbench::analyse $second_larger 1.2 600e-12 500e-12] worst_pct]]
} -result {58.3 58.3}

test post-1.5 {NEG 12 ps late is a skew miss, 8 ps late is not} -body {
    set result {}
    foreach late {8e-12 12e-12} {
        set rows [synthetic 1.2 100e-12]
        # rebuild NEG and NEGB with their own delay
        set shifted [synthetic 1.2 [expr {100e-12 + $late}]]
        set merged {}
        foreach row $rows other $shifted {
            lset row 4 [lindex $other 4]
            lset row 5 [lindex $other 5]
            lappend merged $row
        }
        set r [fbs::encbench::analyse $merged 1.2 600e-12 500e-12]
        lappend result [format %.1f [dict get $r worst_skew]] [llength [dict get $r skew_misses]]
    }
    set result
} -result {8.0 0 12.0 20}

test post-1.6 {NEG early counts as skew too, so the sign is not lost} -body {
    set rows [synthetic 1.2 100e-12]
    set shifted [synthetic 1.2 88e-12]
    set merged {}
    foreach row $rows other $shifted {
        lset row 4 [lindex $other 4]
        lappend merged $row
    }
    format %.1f [dict get [fbs::encbench::analyse $merged 1.2 600e-12 500e-12] worst_skew]
} -result 12.0

test post-1.7 {a glitch on a steady output is counted} -body {
    # the fifth transition, 000 to 011 from 2900 ps, leaves X low, so a pulse
    # to vdd crosses mid-rail twice
    set rows [synthetic 1.2 100e-12 [list {X 3100e-12 3120e-12 1.2}]]
    dict get [fbs::encbench::analyse $rows 1.2 600e-12 500e-12] glitches
} -result 2

# NEG and NEGB on one delay, X and XB on another, the rest at 100 ps
proc two_delays {neg_delay x_delay} {
    set neg [synthetic 1.2 $neg_delay]
    set x [synthetic 1.2 $x_delay]
    set merged {}
    foreach row [synthetic 1.2 100e-12] neg_row $neg x_row $x {
        foreach column {4 5} { lset row $column [lindex $neg_row $column] }
        foreach column {6 7} { lset row $column [lindex $x_row $column] }
        lappend merged $row
    }
    return $merged
}

test post-1.9 {the slowest arrival of an ideal encoder is its delay} -body {
    format %.1f [dict get [fbs::encbench::analyse $ideal 1.2 600e-12 500e-12] slowest]
} -result 100.0

test post-1.10 {the slowest arrival is the larger of two, in either order} -body {
    set result {}
    foreach pair {{160e-12 140e-12} {140e-12 160e-12}} {
        set r [fbs::encbench::analyse [two_delays {*}$pair] 1.2 600e-12 500e-12]
        lappend result [format %.1f [dict get $r slowest]] [lindex [dict get $r slowest_at] 1]
    }
    set result
} -result {160.0 NEG 160.0 X}

test post-1.11 {a slowest arrival just past the typical budget is not rounded under it} -body {
    format %.1f [dict get [fbs::encbench::analyse [synthetic 1.2 150.4e-12] 1.2 600e-12 500e-12] slowest]
} -result 150.4

test post-2.1 {a missing output file fails} -body {
    fbs::encbench::read_data [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no simulation output at *}

test post-2.2 {a garbled number fails} -setup {
    set path [file join [temporaryDirectory] garbled.txt]
    write_rows $path [list {0 0 0 0 0 1.2 0 1.2 0 1.2} {1e-12 0 0 0 0 1.2 0 nan? 0 1.2}]
} -body {
    fbs::encbench::read_data $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a number*}

test post-2.3 {a short line fails} -setup {
    set path [file join [temporaryDirectory] short.txt]
    write_rows $path [list {0 0 0 0 0 1.2 0 1.2 0 1.2} {1e-12 0 0 0 0 1.2 0 1.2}]
} -body {
    fbs::encbench::read_data $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*expected 10 numbers*}

test post-1.8 {an output that never switches is listed and misses its level} -body {
    set rows [synthetic 1.2 100e-12 [list {X 500e-12 1100e-12 0.0}]]
    set result [fbs::encbench::analyse $rows 1.2 600e-12 500e-12]
    list [dict get $result unswitched] [llength [dict get $result misses]]
} -result {{{000>001 X}} 1}

test post-2.5 {a missing supply figure fails} -setup {
    set saved [array get ::env SIGNOFF_VDD]
    unset -nocomplain ::env(SIGNOFF_VDD)
} -body {
    fbs::encbench::main {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_VDD is not set}

cleanupTests
