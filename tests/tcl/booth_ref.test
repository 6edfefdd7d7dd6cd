# Tests of the Booth reference model

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root verify booth_ref.tcl]
set tablePath [file join $root tests cases booth_table2.txt]

# Table 2 against the encoder

test table-rows {the table has the eight encoder states in order} -body {
    set states {}
    foreach row [fbs::ref::read_table $tablePath] {
        lappend states [dict get $row b2i1][dict get $row b2i][dict get $row b2im1]
    }
    set states
} -result {000 001 010 011 100 101 110 111}

test table-encode {every table row matches encode} -body {
    set mismatches {}
    foreach row [fbs::ref::read_table $tablePath] {
        dict with row {}
        set code [fbs::ref::encode $b2i1 $b2i $b2im1]
        foreach name {NEG X Z} {
            if {[dict get $code $name] != [set $name]} {
                lappend mismatches "$b2i1$b2i$b2im1 $name"
            }
        }
    }
    set mismatches
} -result {}

test table-digit {d_i matches -2*b2i1 + b2i + b2im1} -body {
    set mismatches {}
    foreach row [fbs::ref::read_table $tablePath] {
        dict with row {}
        if {$d_i != -2 * $b2i1 + $b2i + $b2im1} {
            lappend mismatches "$b2i1$b2i$b2im1 $d_i"
        }
    }
    set mismatches
} -result {}

test encode-complements {NEGB, XB and ZB are the complements in every state} -body {
    set mismatches {}
    foreach state {000 001 010 011 100 101 110 111} {
        set code [fbs::ref::encode {*}[split $state ""]]
        foreach name {NEG X Z} {
            if {[dict get $code $name] == [dict get $code ${name}B]} {
                lappend mismatches "$state $name"
            }
        }
    }
    set mismatches
} -result {}

# Decoder bit against scale and negate

# We pick the magnitude of d from X and Z, multiply the two-bit window
# {a[j] a[j-1]} by it, keep bit j and invert it for NEG. X = 1 with Z = 0
# never leaves the encoder, and the decoder passes a[j] there as for X alone.
proc scaledBit {neg x z a_j a_jm1} {
    set magnitude [dict get {00 0 01 2 10 1 11 1} $x$z]
    set bit [expr {(($magnitude * (2 * $a_j + $a_jm1)) >> 1) & 1}]
    expr {$bit ^ $neg}
}

test decode-all {decode_bit over all 32 input combinations} -body {
    set mismatches {}
    for {set code 0} {$code < 32} {incr code} {
        set bits [split [format %05b $code] ""]
        if {[fbs::ref::decode_bit {*}$bits] != [scaledBit {*}$bits]} {
            lappend mismatches [join $bits ""]
        }
    }
    list [llength $mismatches] $mismatches
} -result {0 {}}

# Product identity

test product-exhaustive {the rows sum to A*B for all 65536 pairs} -body {
    set count 0
    set mismatches {}
    for {set a -128} {$a < 128} {incr a} {
        for {set b -128} {$b < 128} {incr b} {
            incr count
            if {![fbs::ref::check_product $a $b] && [llength $mismatches] < 5} {
                lappend mismatches "$a*$b"
            }
        }
    }
    list $count $mismatches
} -result {65536 {}}

test row-ones {state 111 gives a row of ones with NEG set and value 0} -body {
    set row [fbs::ref::row 93 -1 3]
    list [dict get $row PP] [dict get $row NEG] [fbs::ref::row_value 93 -1 3]
} -result {{1 1 1 1 1 1 1 1 1} 1 0}

test row-sign {bit 8 copies a[7] for d = 1} -body {
    dict get [fbs::ref::row -128 1 0] PP
} -result {0 0 0 0 0 0 0 1 1}

# Garbled inputs

test bad-encode-two {encode refuses a 2} -body {
    fbs::ref::encode 0 2 1
} -returnCodes error -result {b2i must be 0 or 1, got "2"}

test bad-encode-empty {encode refuses an empty string} -body {
    fbs::ref::encode 1 0 {}
} -returnCodes error -result {b2im1 must be 0 or 1, got ""}

test bad-encode-word {encode refuses a Tcl boolean word} -body {
    fbs::ref::encode true 0 0
} -returnCodes error -result {b2i1 must be 0 or 1, got "true"}

test bad-decode-two {decode_bit refuses a 2} -body {
    fbs::ref::decode_bit 0 1 1 2 0
} -returnCodes error -result {a_j must be 0 or 1, got "2"}

test bad-decode-empty {decode_bit refuses an empty string} -body {
    fbs::ref::decode_bit 0 1 1 0 {}
} -returnCodes error -result {a_jm1 must be 0 or 1, got ""}

test bad-b-high {b of 128 fails} -body {
    fbs::ref::row 5 128 0
} -returnCodes error -result {b must be in -128 to 127, got 128}

test bad-b-low {b of -129 fails} -body {
    fbs::ref::row_value 5 -129 0
} -returnCodes error -result {b must be in -128 to 127, got -129}

test bad-a-high {a of 128 fails} -body {
    fbs::ref::product 128 5
} -returnCodes error -result {a must be in -128 to 127, got 128}

test good-limits {127 and -128 pass for a and b} -body {
    list [fbs::ref::product 127 -128] [fbs::ref::product -128 127] \
        [fbs::ref::product -128 -128] [fbs::ref::product 127 127]
} -result {-16256 -16256 16384 16129}

test bad-b-empty {an empty b fails} -body {
    fbs::ref::row 5 {} 0
} -returnCodes error -result {b must be a decimal integer, got ""}

test bad-b-octal {a leading zero fails} -body {
    fbs::ref::row 5 010 0
} -returnCodes error -result {b must be a decimal integer, got "010"}

test bad-b-hex {a hex operand fails} -body {
    fbs::ref::row 0x10 5 0
} -returnCodes error -result {a must be a decimal integer, got "0x10"}

test bad-index-high {row index 4 fails} -body {
    fbs::ref::row 5 5 4
} -returnCodes error -result {i must be in 0 to 3, got 4}

test bad-index-low {row index -1 fails} -body {
    fbs::ref::row_value 5 5 -1
} -returnCodes error -result {i must be in 0 to 3, got -1}

test good-index {row index 3 passes} -body {
    fbs::ref::row_value 1 -128 3
} -result -2

# Table reader

set goodHeader "# test table\nd_i b2i1 b2i b2im1 NEG X Z\n"

test parse-good {a well-formed table parses} -body {
    fbs::ref::parse_table "${goodHeader}-2 1 0 0 1 0 1\n"
} -result {{d_i -2 b2i1 1 b2i 0 b2im1 0 NEG 1 X 0 Z 1}}

test parse-missing-column {a row with a missing column fails} -body {
    fbs::ref::parse_table "${goodHeader}1 0 0 1 0 1\n" demo
} -returnCodes error -result {demo:3: expected 7 columns, got 6 in "1 0 0 1 0 1"}

test parse-extra-column {a row with an extra column fails} -body {
    fbs::ref::parse_table "${goodHeader}1 0 0 1 0 1 1 0\n" demo
} -returnCodes error -match glob -result {demo:3: expected 7 columns, got 8 *}

test parse-two {a 2 in a bit column fails} -body {
    fbs::ref::parse_table "${goodHeader}1 0 0 1 0 2 1\n" demo
} -returnCodes error -result {demo:3: X must be 0 or 1, got "2"}

test parse-digit {a d_i out of range fails} -body {
    fbs::ref::parse_table "${goodHeader}3 0 1 1 0 0 1\n" demo
} -returnCodes error -result {demo:3: d_i must be -2 to 2, got "3"}

test parse-header {a wrong header fails} -body {
    fbs::ref::parse_table "d_i b2i1 b2i b2im1 NEG Z X\n0 0 0 0 0 0 0\n" demo
} -returnCodes error -match glob -result {demo:1: expected the header *}

test parse-no-header {a table without a header fails} -body {
    fbs::ref::parse_table "# only a comment\n" demo
} -returnCodes error -result {demo: no header line}

test read-missing-file {a missing table file fails} -body {
    fbs::ref::read_table [file join $root tests cases no_such_table.txt]
} -returnCodes error -match glob -result {couldn't open *}

cleanupTests
