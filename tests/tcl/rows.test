# Tests of the device-row generator's placement and routing rules

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root tech rows.tcl]

proc rounded {list} {
    lmap value $list {format %.3f $value}
}

test rows-1.1 {an inverter is end, gate, end} -body {
    rounded [fbs::rows::place {VSS A Y} {VDD A Y} 0.0]
} -result {0.000 0.340 0.470 0.810}

test rows-1.2 {a contact between two gates takes 0.38 um, a widened one 0.69 um} -body {
    list [rounded [fbs::rows::place {VSS A Y A VSS} {VDD A Y A VDD} 0.0]] \
        [rounded [fbs::rows::place {VSS A Y+ A VSS} {VDD A Y+ A VDD} 0.0]]
} -result {{0.000 0.340 0.470 0.850 0.980 1.320} {0.000 0.340 0.470 1.160 1.290 1.630}}

test rows-1.3 {a diffusion break is two ends and the Activ space} -body {
    rounded [fbs::rows::place {VSS A Y|VSS B Z} {VDD A Y|VDD B Z} 0.0]
} -result {0.000 0.340 0.470 1.360 1.490 1.830}

test rows-1.4 {rows of different lengths are refused} -body {
    fbs::rows::place {VSS A Y} {VDD A Y A VDD} 0.0
} -returnCodes error -result {slot lists must have the same odd length}

test rows-2.1 {two inverters share their supply contacts when one is mirrored} -body {
    set groups [list {{VSS A Y} {VDD A Y} {0.5} {0.8}} {{VSS B Z} {VDD B Z} {0.4} {0.6}}]
    lrange [fbs::rows::join_groups $groups] 0 1
} -result {{Y A VSS B Z} {Y A VDD B Z}}

test rows-2.2 {different nets at a joint break the diffusion} -body {
    set groups [list {{VSS A Y} {VDD A Y} {0.5} {0.8}} {{Q B Z} {R B Z} {0.4} {0.6}}]
    lrange [fbs::rows::join_groups $groups] 0 1
} -result {{VSS A Y|Q B Z} {VDD A Y|R B Z}}

test rows-3.1 {overlapping nets get different tracks} -body {
    set tracks [fbs::rows::assign_tracks {a {0 5} b {1 6}} {}]
    expr {[dict get $tracks a] != [dict get $tracks b]}
} -result 1

test rows-3.2 {nets 0.22 um apart share the last free track, 0.20 um apart do not} -body {
    set spans {}
    set fixed {}
    foreach net {h i j k l m n} track {1 2 3 5 6 7 8} {
        dict set spans $net {0 10}
        dict set fixed $net $track
    }
    set fits [fbs::rows::assign_tracks [dict merge $spans {f1 {0 1} f2 {1.22 2}}] $fixed]
    set clash [catch {fbs::rows::assign_tracks [dict merge $spans {f1 {0 1} f2 {1.20 2}}] $fixed}]
    list [dict get $fits f1] [dict get $fits f2] $clash
} -result {4 4 1}

test rows-3.3 {nine nets over one span cannot fit eight tracks} -body {
    set spans {}
    foreach net {a b c d e f g h i} { dict set spans $net {0 5} }
    fbs::rows::assign_tracks $spans {}
} -returnCodes error -match glob -result {no Metal3 track assignment for 9 nets*}

test rows-3.4 {an NMOS net sits at least two tracks below a PMOS net in its column} -body {
    set points [list {n strap 1.0 0.55 1.31 0} {p strap 1.0 2.13 3.19 0}]
    set tracks [fbs::rows::assign_tracks {n {0.8 1.2} p {0.8 1.2}} {} $points]
    list [expr {[dict get $tracks p] - [dict get $tracks n] >= 2}]
} -result 1

test rows-4.1 {vias on contact columns stay clear of the rails and the channel} -body {
    list [fbs::rows::via_y {n strap 1.0 0.55 1.31 0} 0.42] \
        [fbs::rows::via_y {n strap 1.0 0.55 1.31 0} 2.94] \
        [fbs::rows::via_y {p strap 1.0 2.13 3.33 0} 1.26] \
        [fbs::rows::via_y {p strap 1.0 2.13 3.33 0} 3.36]
} -result {0.55 1.22 2.175 3.235}

test rows-4.2 {a contact column too short for a via is refused} -body {
    fbs::rows::via_y {n strap 1.0 1.25 1.31 0} 0.84
} -returnCodes error -match glob -result {*too short for a via}

test rows-4.3 {a riser shorter than 0.72 um is stretched for M2.d} -body {
    lassign [lindex [fbs::rows::m2_shapes 1.0 1.68 1.68] 0] x1 y1 x2 y2
    format %.3f [expr {$y2 - $y1}]
} -result 0.720

test template-1.1 {data tracks sit on x = 0.48 k, never on the cell edge} -body {
    list [fbs::data_x 1] [fbs::data_x 3] [catch {fbs::data_x 0}]
} -result {0.48 1.44 1}

cleanupTests
