# Tests of the encoder bench's post-processing

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches boothenc_load_post.tcl]

# Ideal encoder waveforms for the bench's walk: inputs switch at the start of
# each state with a linear ramp, and every output follows its reference value
# $delay later with the same ramp. Each tweak {OUT t1 t2 v} forces an output
# to v between t1 and t2.
proc synthetic {vdd delay {tweaks {}} {period 600e-12}} {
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

# The outputs on delays of their own, {OUT delay ...}, the rest at 100 ps
proc delayed {vdd delays {tweaks {}} {period 600e-12}} {
    set merged [synthetic $vdd 100e-12 $tweaks $period]
    dict for {out delay} $delays {
        set column [lsearch -exact {time B2I1 B2I B2IM1 NEG NEGB X XB Z ZB} $out]
        set other [synthetic $vdd $delay $tweaks $period]
        set merged [lmap row $merged row_other $other {lset row $column [lindex $row_other $column]}]
    }
    return $merged
}

# The three copies of the deck side by side, as boothenc_load.txt holds them
proc side_by_side {aligned ahead behind} {
    lmap one $aligned two $ahead three $behind {
        list {*}$one {*}[lrange $two 1 end] {*}[lrange $three 1 end]
    }
}

proc write_rows {path rows} {
    set channel [open $path w]
    puts $channel "time [join [fbs::encload::vectors]]"
    foreach row $rows { puts $channel $row }
    close $channel
}

# The post script as signoff runs it, with boothenc_load.txt in folder;
# returns {exit_code output}
proc run_post {folder vdd} {
    set script [file join $::root benches boothenc_load_post.tcl]
    set code 0
    if {[catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd \
            [info nameofexecutable] $script 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

set cases [file join $root tests cases encload]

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

test post-1.12 {a slowest arrival just past the slow budget is not rounded under it} -body {
    format %.1f [dict get [fbs::encbench::analyse [synthetic 1.08 250.4e-12] 1.08 600e-12 500e-12] slowest]
} -result 250.4

test post-1.13 {the worst skew is the larger of two, in either order} -body {
    # 000>100 (the seventh transition) switches NEG with Z and ZB only, and
    # 001>100 (the nineteenth) with X and XB only
    set result {}
    foreach pair {{112e-12 105e-12} {105e-12 112e-12}} {
        lassign $pair z_delay x_delay
        set r [fbs::encbench::analyse \
            [delayed 1.2 [list Z $z_delay ZB $z_delay X $x_delay XB $x_delay]] 1.2 600e-12 500e-12]
        set first [lsearch -inline [dict get $r report] {000>100 *}]
        set later [lsearch -inline [dict get $r report] {001>100 *}]
        lappend result [format %.1f [dict get $r worst_skew]] \
            [lindex $first end] [lindex $later end]
    }
    set result
} -result {12.0 12.0 5.0 12.0 5.0 12.0}

test post-2.1 {a missing output file fails} -body {
    fbs::encbench::read_data [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no simulation output at *}

test post-2.2 {a garbled number fails} -body {
    fbs::encbench::read_data [file join $cases garbled boothenc_load.txt]
} -returnCodes error -match glob -result {*garbled/boothenc_load.txt:3: not a number "nan?"}

test post-2.3 {a short line fails} -body {
    fbs::encbench::read_data [file join $cases short boothenc_load.txt]
} -returnCodes error -match glob -result {*short/boothenc_load.txt:3: expected 28 numbers}

test post-2.4 {the single copy of the earlier deck is refused} -body {
    fbs::encbench::read_data [file join $cases one_copy boothenc_load.txt]
} -returnCodes error -match glob -result {*one_copy/boothenc_load.txt: unexpected columns*}

test post-2.6 {the script exits non-zero and says so when the deck wrote nothing} -body {
    lassign [run_post $cases 1.2] code output
    list $code [string match "boothenc_load_post: no simulation output at *encload/boothenc_load.txt" $output]
} -result {1 1}

test post-2.7 {the script exits non-zero on a garbled file} -body {
    run_post [file join $cases garbled] 1.2
} -match glob -result {1 {boothenc_load_post: *garbled/boothenc_load.txt:3: not a number "nan?"}}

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

# Transition k of the walk starts at 500 + (k - 1) 600 ps in these rows:
# 001>000 (the second) at 1100 ps, 010>000 (the fourth) at 2300 ps, 000>011
# (the fifth) at 2900 ps and 000>111 (the thirteenth) at 7700 ps. Tweaks start
# and end between samples, so that each edge is a 5 ps ramp centred on the
# tweak's bound.

test post-3.1 {the Z-ZB overlap is Z's lag behind ZB, as worked out from the ramps} -body {
    # On 001>000 ZB rises from 1200 ps and Z falls from 1230 ps, both over
    # 66.7 ps, so ZB is past 0.6 V at 1233.35 ps and Z until 1263.35 ps: 30 ps.
    # The same holds in every transition into 000 or 111 from another state.
    # Where Z rises and ZB falls both are low for those 30 ps instead.
    set r [fbs::encbench::analyse [delayed 1.2 {Z 130e-12}] 1.2 600e-12 500e-12]
    set overlaps {}
    foreach line [dict get $r hazards] {
        lassign $line name - zz
        if {$zz > 0} { lappend overlaps $name $zz }
    }
    list [format %.1f [dict get $r zz_overlap]] $overlaps
} -result {30.0 {001>000 30.0 010>000 30.0 011>000 30.0 100>000 30.0 101>000 30.0 110>000 30.0 001>111 30.0 010>111 30.0 011>111 30.0 100>111 30.0 101>111 30.0 110>111 30.0}}

test post-3.2 {no overlap where Z and ZB cross mid-rail together} -body {
    format %.1f [dict get [fbs::encbench::analyse $ideal 1.2 600e-12 500e-12] zz_overlap]
} -result 0.0

test post-3.3 {the overlap is a state's longest stretch, not their sum, in either order} -body {
    # Z held in 000>111 by pulses of 25 and 55 ps at mid-rail
    set result {}
    foreach pulses {{7897.5e-12 7922.5e-12 7997.5e-12 8052.5e-12}
                    {7897.5e-12 7952.5e-12 7997.5e-12 8022.5e-12}} {
        lassign $pulses a1 a2 b1 b2
        set rows [synthetic 1.2 100e-12 [list [list Z $a1 $a2 1.2] [list Z $b1 $b2 1.2]]]
        set r [fbs::encbench::analyse $rows 1.2 600e-12 500e-12]
        lappend result [format %.1f [dict get $r zz_overlap]] [dict get $r zz_at]
    }
    set result
} -result {55.0 000>111 55.0 000>111}

test post-3.4 {the worst overlap is the larger of two transitions, in either order} -body {
    # Z 130 ps late gives 30 ps in every transition into 000 or 111, and a
    # 55 ps pulse of Z later in one of them gives it 55 ps
    set result {}
    foreach pulse {{Z 1397.5e-12 1452.5e-12 1.2} {Z 2597.5e-12 2652.5e-12 1.2}} {
        set r [fbs::encbench::analyse [delayed 1.2 {Z 130e-12} [list $pulse]] 1.2 600e-12 500e-12]
        lappend result [format %.1f [dict get $r zz_overlap]] [dict get $r zz_at]
    }
    set result
} -result {55.0 001>000 55.0 010>000}

test post-3.5 {the excursion of a holding output is its distance from the rail, as worked out from the bump} -body {
    # X holds low through 000>011; 0.3 V is 25 % of 1.2 V
    set rows [synthetic 1.2 100e-12 {{X 3097.5e-12 3122.5e-12 0.3}}]
    set r [fbs::encbench::analyse $rows 1.2 600e-12 500e-12]
    list [format %.2f [dict get $r hold_excursion]] [dict get $r hold_at] [dict get $r glitches]
} -result {25.00 {000>011 X} 0}

test post-3.6 {a switching output's ramp is no excursion} -body {
    format %.2f [dict get [fbs::encbench::analyse $ideal 1.2 600e-12 500e-12] hold_excursion]
} -result 0.00

test post-3.7 {the worst excursion is the larger of two outputs, in either order} -body {
    # X and XB both hold through 000>011, X low and XB high
    set result {}
    foreach levels {{0.3 0.78} {0.42 0.9}} {
        lassign $levels x xb
        set rows [synthetic 1.2 100e-12 [list [list X 3097.5e-12 3122.5e-12 $x] \
            [list XB 3097.5e-12 3122.5e-12 $xb]]]
        set r [fbs::encbench::analyse $rows 1.2 600e-12 500e-12]
        lappend result [format %.2f [dict get $r hold_excursion]] [dict get $r hold_at]
    }
    set result
} -result {35.00 {000>011 XB} 35.00 {000>011 X}}

test post-3.8 {the worst over the copies is the larger of two, in either order} -body {
    # Z pulses of 25 and 55 ps at mid-rail in 000>111
    set small [fbs::encbench::analyse [synthetic 1.2 100e-12 {{Z 7897.5e-12 7922.5e-12 1.2}}] \
        1.2 600e-12 500e-12]
    set large [fbs::encbench::analyse [synthetic 1.2 100e-12 {{Z 7897.5e-12 7952.5e-12 1.2}}] \
        1.2 600e-12 500e-12]
    lmap results [list [dict create aligned $small ahead $large behind $small] \
                       [dict create aligned $large ahead $small behind $small]] {
        lassign [fbs::encbench::worst $results zz_overlap zz_at] value at
        list [format %.1f $value] $at
    }
} -result {{55.0 {ahead 000>111}} {55.0 {aligned 000>111}}}

test post-3.9 {a skewed copy's windows open 20 ps before the state} -body {
    # The whole copy runs 20 ps early, and X strays to 0.3 V in the 20 ps
    # before 000>011's state starts: its own window sees it, an unmoved one
    # would not.
    set rows [synthetic 1.2 100e-12 {{X 2902.5e-12 2912.5e-12 0.3}}]
    set early [lmap row $rows {list [expr {[lindex $row 0] - 20e-12}] {*}[lrange $row 1 end]}]
    lmap offset {-20e-12 0.0} {
        set r [fbs::encbench::analyse $early 1.2 600e-12 500e-12 $offset]
        list [format %.2f [dict get $r hold_excursion]] [dict get $r hold_at]
    }
} -result {{25.00 {000>011 X}} {0.00 {}}}

test post-3.10 {the skewed copies open their windows at their earliest source edge} -body {
    lmap copy {aligned ahead behind} {
        format %.1f [expr {[fbs::encbench::window_offset $copy] * 1e12}]
    }
} -result {0.0 -20.0 -20.0}

test post-4.1 {the script reads the three copies and prints each figure once} -setup {
    set folder [file join [temporaryDirectory] encload_copies]
    file mkdir $folder
    # 000>011 is the fifth transition, from 4500 ps, and 000>111 the
    # thirteenth, from 12500 ps. The ahead copy's Z rises to 0.9 V between
    # 12698.33 and 12726.67 ps (0.6 V on its 5 ps edges), and its X strays
    # to 0.3 V in the 20 ps by which its window opens early. The behind
    # copy's XB dips to 0.9 V.
    set period 1000e-12
    set aligned [synthetic 1.2 100e-12 {} $period]
    set ahead [synthetic 1.2 100e-12 \
        {{Z 12697.5e-12 12727.5e-12 0.9} {X 4482.5e-12 4492.5e-12 0.3}} $period]
    set behind [synthetic 1.2 100e-12 {{XB 4697.5e-12 4722.5e-12 0.9}} $period]
    write_rows [file join $folder boothenc_load.txt] [side_by_side $aligned $ahead $behind]
} -body {
    lassign [run_post $folder 1.2] code output
    set lines [split $output \n]
    set figures {}
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    list $code $figures \
        [lsearch -inline $lines {longest Z-ZB overlap:*}] \
        [lsearch -inline $lines {largest excursion*}] \
        [lsearch -inline $lines {hazard behind 000>011 *}] \
        [lsearch -inline $lines {hazard ahead 000>011 *}] \
        [llength [lsearch -all $lines {hazard *}]]
} -cleanup {
    file delete -force $folder
} -result {0 {level_worst_pct 0.00 level_misses 0 neg_select_skew_ps 0.0 skew_misses 0 glitches 0 unswitched 0 slowest_ps 100.0 glitches_ahead 2 glitches_behind 0 zz_overlap_ps 28.3 hold_excursion_pct 75.00} {longest Z-ZB overlap: ahead 000>111} {largest excursion of a holding output: ahead 000>111 Z} {hazard behind 000>011 zz 0.0 hold 25.0 XB} {hazard ahead 000>011 zz 0.0 hold 25.0 X} 168}

cleanupTests
