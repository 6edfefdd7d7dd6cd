# Write the boothenc vectors from the Tcl reference

if {$argc != 1} {
    puts stderr "usage: tclsh [info script] VECTOR_FILE"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] booth_ref.tcl]

set channel [open [lindex $argv 0] w]
puts $channel "// b2i1 b2i b2im1 neg negb x xb z zb"
for {set state 0} {$state < 8} {incr state} {
    set inputs [split [format %03b $state] ""]
    set code [fbs::ref::encode {*}$inputs]
    set outputs {}
    foreach name {NEG NEGB X XB Z ZB} {
        lappend outputs [dict get $code $name]
    }
    puts $channel [join [concat $inputs $outputs] " "]
}
close $channel
