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

test load-deck {the deck names its source and loads all six outputs of each copy} -body {
    set text [fbs::encload::deck [file join $cases ppdec_caps.lib]]
    list [string match "*from ppdec_tg's input capacitance in\n* ppdec_caps.lib;*" $text] \
        [llength [regexp -all -inline -line {^C\S+_d\d+ } $text]] \
        [llength [regexp -all -inline -line {^CZ_behind_d\d+ Z_behind_\d+ 0 1.9000f$} $text]]
} -result {1 162 9}

test load-copies {each copy has its own encoders, stand-ins and sources} -body {
    set text [fbs::encload::deck [file join $cases ppdec_caps.lib]]
    lmap pattern {{^Xdut_} {^Xabove_} {^Xbelow_} {^XMB2I1?M?1?_\w+_[np][12] } {^VB2I}} {
        llength [regexp -all -inline -line $pattern $text]
    }
} -result {3 3 3 36 9}

# One row pitch of Metal2 at 2.54 ohm/um and 0.169 fF/um is 3.78 * 2.54 =
# 9.6012 ohm and 3.78 * 0.169 = 0.6388 fF, half of it at each end.
test load-riser {B2I1 reaches the row above over 3.78 um of Metal2} -body {
    fbs::encload::riser_lines B2I1_ahead B2I1_ahead_above
} -result {{CB2I1_ahead_above_a B2I1_ahead 0 0.3194f} {RB2I1_ahead_above B2I1_ahead B2I1_ahead_above 9.6012} {CB2I1_ahead_above_b B2I1_ahead_above 0 0.3194f}}

test load-fanout {the odd bits drive the rows above and below, the even bit only this encoder} -body {
    set text [fbs::encload::deck [file join $cases ppdec_caps.lib]]
    set lines [split [string range $text 0 [string first .tran $text]] \n]
    set above [lsearch -inline -regexp $lines {^Xabove_aligned }]
    set below [lsearch -inline -regexp $lines {^Xbelow_aligned }]
    list [lrange $above 1 3] [lindex $above end] [lrange $below 1 3] [lindex $below end] \
        [llength [lsearch -all -regexp $lines {\mB2I_aligned\M}]] \
        [llength [lsearch -all -regexp $lines {\mB2I1_aligned\M}]]
} -result {{VSS VSS B2I1_aligned_above} boothenc {B2IM1_aligned_below VSS VSS} boothenc 3 5}

test load-standin {each B pin is driven by two inverters, the second of sg13g2_dfrbpq_2's Q size} -body {
    lmap line [fbs::encload::standin_lines B2I_ahead B2I_ahead_source] {lrange $line 1 end}
} -result {{B2I_ahead_q1 B2I_ahead_source VSS VSS sg13_lv_nmos w=0.74u l=0.13u} {B2I_ahead_q1 B2I_ahead_source VDD VDD sg13_lv_pmos w=1.12u l=0.13u} {B2I_ahead B2I_ahead_q1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u} {B2I_ahead B2I_ahead_q1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u}}

# The walk's first edges are B2I1 at 6500 ps, B2I at 2500 ps and B2IM1 at 500 ps.
test load-skew {B2I1 leaves 20 ps early and B2IM1 20 ps late in the ahead copy, the reverse in the behind copy} -body {
    set lines [split [fbs::encload::deck [file join $cases ppdec_caps.lib]] \n]
    lmap copy {aligned ahead behind} {
        lmap pin {B2I1 B2I B2IM1} {
            set source [lsearch -inline -regexp $lines "^V${pin}_$copy "]
            lindex [regexp -inline {pwl\(0 0 (\d+)p} $source] 1
        }
    }
} -result {{6500 2500 500} {6480 2500 520} {6520 2500 480}}

test load-vectors {the deck writes the nine vectors of each copy that the post-processing reads} -body {
    set text [fbs::encload::deck [file join $cases ppdec_caps.lib]]
    regexp -line {^wrdata boothenc_load.txt (.*)$} $text -> written
    regexp -line {^\.tran .*$} $text tran
    list [llength $written] [lrange $written 0 9] [lindex $written end] $tran
} -result {27 {v(B2I1_aligned) v(B2I_aligned) v(B2IM1_aligned) v(NEG_aligned) v(NEGB_aligned) v(X_aligned) v(XB_aligned) v(Z_aligned) v(ZB_aligned) v(B2I1_ahead)} v(ZB_behind) {.tran 1p 57500p 0 5p}}

cleanupTests
