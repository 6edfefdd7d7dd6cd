# Write the ppdec_tg vectors from the Tcl reference

if {$argc != 1} {
    puts stderr "usage: tclsh [info script] VECTOR_FILE"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] booth_ref.tcl]

# X = 1 with Z = 0 never leaves the encoder, so the three legal (X, Z) pairs
# are written and the fourth is left out.
set channel [open [lindex $argv 0] w]
puts $channel "// a am x xb z zb neg negb pp"
foreach {x z} {0 0 1 1 0 1} {
    foreach neg {0 1} {
        foreach a_j {0 1} {
            foreach a_jm1 {0 1} {
                set pp [fbs::ref::decode_bit $neg $x $z $a_j $a_jm1]
                puts $channel [join [list $a_j $a_jm1 $x [expr {!$x}] $z [expr {!$z}] \
                    $neg [expr {!$neg}] $pp] " "]
            }
        }
    }
}
close $channel
