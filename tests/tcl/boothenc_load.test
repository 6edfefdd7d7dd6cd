# Tests of the encoder bench's design load

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches boothenc_load.tcl]
set cases [file join $root tests cases encload]

test load-caps {each control's decoder input, in fF, from the Liberty} -body {
    set inputs [fbs::encload::decoder_inputs [file join $cases ppdec_caps.lib]]
    lmap out {NEG NEGB X XB Z ZB} {format %.1f [dict get $inputs $out]}
} -result {2.1 2.2 3.1 3.2 1.9 3.3}

# Outside the decoders' own Metal3 pins (5.52 um each) the track has 9 *
# 0.24 + 3 * 0.96 = 5.04 um of Metal3, 0.92 fF at 0.183 fF/um, and nine
# decoder inputs of 4 fF add 36 fF. Counting the whole 54.72 um again would
# give 46.01.
test load-total {the load is nine decoder inputs and the Metal3 between them} -body {
    format %.2f [fbs::encload::total_ff [fbs::encload::load_lines X 4.0]]
} -result 36.92

test load-resistance {54.72 um of Metal3 at 1.54 ohm/um is 84.27 ohm} -body {
    set total 0.0
    foreach line [fbs::encload::load_lines X 4.0] {
        if {[regexp {^R\S+ \S+ \S+ ([0-9.]+)$} $line -> value]} {
            set total [expr {$total + $value}]
        }
    }
    format %.2f $total
} -result 84.27

test load-order {the decoder inputs hang after the first tap, not at the pin} -body {
    set lines [fbs::encload::load_lines Z 1.9]
    list [lsearch -regexp $lines {^CZ_d1 }] [lsearch -regexp $lines {^CZ_d2 }] \
        [llength [lsearch -all -regexp $lines {^CZ_d}]]
} -result {-1 7 9}

test load-missing-pin {a Liberty without one of the controls fails} -body {
    fbs::encload::decoder_inputs [file join $cases ppdec_no_negb.lib]
} -returnCodes error -match glob -result {*no pin NEGB*}

test load-missing-file {a missing Liberty fails} -body {
    fbs::encload::decoder_inputs [file join $cases none.lib]
} -returnCodes error -match glob -result {*none.lib: no such Liberty file}

test load-deck {the deck names its source and loads all six outputs} -body {
    set text [fbs::encload::deck [file join $cases ppdec_caps.lib]]
    list [string match "*from ppdec_tg's input capacitance in\n* ppdec_caps.lib;*" $text] \
        [llength [regexp -all -inline -line {^C\S+_d\d+ } $text]]
} -result {1 54}

cleanupTests
