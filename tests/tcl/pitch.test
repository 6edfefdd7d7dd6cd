# Tests of the decoder pitch check

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root verify pitch.tcl]
set cases [file join $root tests cases pitch]

test pitch-exact {a 5.760 um cell is on the pitch} -body {
    fbs::pitch::check [file join $cases w5.760.lef] ppdec_tg 5.76
} -result 5.760

test pitch-wide {1 nm wider fails} -body {
    fbs::pitch::check [file join $cases w5.761.lef] ppdec_tg 5.76
} -returnCodes error -match glob -result {*ppdec_tg is 5.761 um wide, not the pitch of 5.76 um}

test pitch-narrow {1 nm narrower fails} -body {
    fbs::pitch::check [file join $cases w5.759.lef] ppdec_tg 5.76
} -returnCodes error -match glob -result {*ppdec_tg is 5.759 um wide*}

test pitch-bounding-box {the width with the substrate tie's pSD fails} -body {
    fbs::pitch::check [file join $cases w5.820.lef] ppdec_tg 5.76
} -returnCodes error -match glob -result {*5.820 um wide*}

test pitch-garbled {a SIZE that is no number fails} -body {
    fbs::pitch::check [file join $cases garbled.lef] ppdec_tg 5.76
} -returnCodes error -match glob -result {*garbled.lef: SIZE wide BY 3.780 is not a size}

test pitch-missing {a missing LEF fails} -body {
    fbs::pitch::check [file join $cases none.lef] ppdec_tg 5.76
} -returnCodes error -match glob -result {*none.lef: no such LEF file}

test pitch-other-cell {a LEF without the cell fails} -body {
    fbs::pitch::check [file join $cases w5.760.lef] ppdec_split 5.76
} -returnCodes error -match glob -result {*no MACRO ppdec_split}

cleanupTests
