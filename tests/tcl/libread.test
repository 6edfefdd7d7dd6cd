# Tests of the Liberty reader and table lookup

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char libread.tcl]
set cases [file join $root tests cases char]
set demoPath [file join $cases demo_typ_1p20V_25C.lib]
set demo [fbs::libread::read_file $demoPath]
set demoCell [fbs::libread::cell $demo demo]

proc group_summary {pin} {
    lmap group [fbs::libread::timing $pin] {
        list [fbs::libread::attribute $group related_pin] \
            [fbs::libread::attribute $group timing_sense] \
            [fbs::libread::attribute $group when ""]
    }
}

proc near {a b} {
    expr {abs($a - $b) < 1e-12}
}

# Structure

test read-cells {both cells, in file order} -body {
    fbs::libread::cell_names $demo
} -result {demo demotap}

test read-library {library name and a quoted attribute} -body {
    list [fbs::libread::name $demo] [fbs::libread::attribute $demo time_unit] \
        [fbs::libread::attribute $demo capacitive_load_unit]
} -result {demo_typ_1p20V_25C 1ns {1 pf}}

test read-pins {pins, directions and input capacitance} -body {
    lmap pin [fbs::libread::pins $demoCell] {
        list [fbs::libread::name $pin] [fbs::libread::attribute $pin direction] \
            [fbs::libread::attribute $pin capacitance ""]
    }
} -result {{A input 0.0021} {B input 0.0018} {Y output {}}}

test read-timing {timing groups of Y in file order} -body {
    group_summary [fbs::libread::pin $demoCell Y]
} -result {{A positive_unate !B} {A negative_unate B} {B non_unate {}}}

test read-table {a delay table's indices and values} -body {
    set group [lindex [fbs::libread::timing [fbs::libread::pin $demoCell Y]] 0]
    set table [fbs::libread::table $group cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [lindex [dict get $table values] 2]
} -result {{0.02 0.05 0.1} {0.001 0.01 0.05} {0.055 0.072 0.15}}

test read-power {internal power groups and their tables} -body {
    set groups [fbs::libread::internal_power [fbs::libread::pin $demoCell Y]]
    list [llength $groups] [fbs::libread::attribute [lindex $groups 1] related_pin] \
        [lindex [dict get [fbs::libread::table [lindex $groups 1] fall_power] values] 0]
} -result {2 B {0.0018 0.0019 0.0023}}

test read-area {area and leakage} -body {
    list [fbs::libread::area $demoCell] [fbs::libread::number $demoCell cell_leakage_power]
} -result {7.2576 120.5}

test read-where {a group knows its file and line} -body {
    set group [lindex [fbs::libread::timing [fbs::libread::pin $demoCell Y]] 1]
    list [file tail [dict get $group file]] [dict get $group line]
} -result {demo_typ_1p20V_25C.lib 91}

test read-one-cell {reading one cell gives the same cell as the whole file} -body {
    set part [fbs::libread::read_file $demoPath demotap]
    list [fbs::libread::cell_names $part] \
        [expr {[fbs::libread::cell $part demotap] eq [fbs::libread::cell $demo demotap]}] \
        [fbs::libread::attribute $part nom_voltage]
} -result {demotap 1 1.2}

# Lookup

test lookup-grid {a grid point returns the table value} -body {
    set group [lindex [fbs::libread::timing [fbs::libread::pin $demoCell Y]] 0]
    fbs::libread::lookup [fbs::libread::table $group cell_rise] 0.05 0.01
} -result 0.056

# At 0.040 ns and 0.005 pF, u = (0.04 - 0.02) / 0.03 = 2/3 and
# v = (0.005 - 0.001) / 0.009 = 4/9. Row 0.02 gives 0.030 + 4/9 * 0.015 =
# 0.0366667, row 0.05 gives 0.040 + 4/9 * 0.016 = 0.0471111, and 2/3 of the
# way between them is 0.0436296.
test lookup-between {between points, against the hand calculation} -body {
    set group [lindex [fbs::libread::timing [fbs::libread::pin $demoCell Y]] 0]
    set value [fbs::libread::lookup [fbs::libread::table $group cell_rise] 0.040 0.005]
    list [format %.7f $value] [near $value [expr {0.030 + 4.0 / 9 * 0.015 + 2.0 / 3 * (0.010 + 4.0 / 9 * 0.001)}]]
} -result {0.0436296 1}

# Below the grid, slew 0.01 is a third of a segment before 0.02, which gives
# 0.030 - (0.040 - 0.030) / 3. Above it, load 0.07 is 1.5 segments past 0.01
# on the last row, which gives 0.072 + 1.5 * (0.150 - 0.072) = 0.189.
test lookup-outside {just outside the grid, extrapolated along the end segments} -body {
    set group [lindex [fbs::libread::timing [fbs::libread::pin $demoCell Y]] 0]
    set table [fbs::libread::table $group cell_rise]
    list [near [fbs::libread::lookup $table 0.01 0.001] [expr {0.030 - 0.010 / 3.0}]] \
        [near [fbs::libread::lookup $table 0.1 0.07] 0.189]
} -result {1 1}

test lookup-one-index {a table with index_1 only} -body {
    fbs::libread::lookup {index_1 {0.1 0.3} index_2 {} values {{1.0 2.0}}} 0.2 0.005
} -result 1.5

test lookup-scalar {a scalar table} -body {
    fbs::libread::lookup {index_1 {} index_2 {} values {{0.25}}} 0.04 0.005
} -result 0.25

test lookup-bad-slew {a slew that is no number} -body {
    fbs::libread::lookup {index_1 {} index_2 {} values {{0.25}}} 40ps 0.005
} -returnCodes error -result {lookup: slew "40ps" is not a number}

# Garbled input

test bad-brace {an unclosed group fails with file and line} -body {
    fbs::libread::read_file [file join $cases garbled_brace.lib]
} -returnCodes error -match glob -result {*garbled_brace.lib:25: unbalanced braces, the text ends inside library (garbled) of line 2}

test bad-brace-one-cell {an unclosed group fails when one cell is read} -body {
    fbs::libread::read_file [file join $cases garbled_brace.lib] one
} -returnCodes error -match glob -result {*garbled_brace.lib:25: unbalanced braces*}

test bad-row {a values row shorter than index_2 fails} -body {
    fbs::libread::read_file [file join $cases garbled_row.lib]
} -returnCodes error -match glob -result {*garbled_row.lib:20: cell_rise values row has 1 values for 2 index_2 points}

test bad-number {a value that is no number fails} -body {
    fbs::libread::read_file [file join $cases garbled_number.lib] one
} -returnCodes error -match glob -result {*garbled_number.lib:20: cell_rise values: "0.09x" is not a number}

test bad-missing-file {a missing file fails} -body {
    fbs::libread::read_file [file join $cases none.lib]
} -returnCodes error -match glob -result {*none.lib: no such Liberty file}

test bad-cell {a cell that is not there fails} -body {
    fbs::libread::read_file $demoPath nokit
} -returnCodes error -match glob -result {*demo_typ_1p20V_25C.lib: no cell nokit}

test bad-attribute {a missing attribute names the group's file and line} -body {
    fbs::libread::attribute [fbs::libread::pin $demoCell A] function
} -returnCodes error -match glob -result {*demo_typ_1p20V_25C.lib:37: pin (A) has no function}

# Kit Liberty

test kit-one-cell {one kit cell, read alone and from the whole file} -body {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_typ_1p20V_25C.lib]
    set alone [fbs::libread::cell [fbs::libread::read_file $path sg13g2_xor2_1] sg13g2_xor2_1]
    set whole [fbs::libread::cell [fbs::libread::read_file $path] sg13g2_xor2_1]
    set group [lindex [fbs::libread::timing [fbs::libread::pin $alone X]] 0]
    set channel [open $path]
    set text [lindex [split [read $channel] \n] [dict get $group line]-1]
    close $channel
    list [expr {$alone eq $whole}] [fbs::libread::area $alone] \
        [llength [fbs::libread::timing [fbs::libread::pin $alone X]]] \
        [expr {[string trim $text] eq "timing () \{"}]
} -result {1 14.5152 6 1}

# The kit delay that boothenc's datasheet sets against its own, worked by
# hand from the corner values of xor2_1's A-to-X table (when !B): at 40 ps
# the slew fraction is 0.0214 / 0.078 = 0.27436, at 5 fF the load fraction
# 0.004 / 0.0224 = 0.17857. Rows: 0.0718354 + 0.17857 * 0.1338046 = 0.0957291
# and 0.108702 + 0.17857 * 0.133127 = 0.1324747, so 0.0957291 + 0.27436 *
# 0.0367456 = 0.105811 ns.
test kit-hand {xor2_1 A to X rise at 40 ps and 5 fF against the hand calculation} -body {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_typ_1p20V_25C.lib]
    set cell [fbs::libread::cell [fbs::libread::read_file $path sg13g2_xor2_1] sg13g2_xor2_1]
    set group [lindex [fbs::libread::timing [fbs::libread::pin $cell X]] 0]
    format %.5f [fbs::libread::lookup [fbs::libread::table $group cell_rise] 0.040 0.005]
} -result 0.10581

cleanupTests
