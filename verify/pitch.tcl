#!/usr/bin/env tclsh
# Decoder pitch from the LEF SIZE, which signoff's lef check holds to the layout

source [file join [file dirname [file normalize [info script]]] .. char describe.tcl]

namespace eval fbs::pitch {}

# Returns the width; fails unless it is the pitch to within 0.5 nm
proc fbs::pitch::check {lefPath cell pitch} {
    lassign [fbs::describe::lef_size $lefPath $cell] width
    if {abs($width - $pitch) > 5e-4} {
        error "$lefPath: $cell is $width um wide, not the pitch of $pitch um"
    }
    return $width
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh [info script] LEF CELL PITCH_UM"
        exit 2
    }
    if {[catch {fbs::pitch::check {*}$argv} result]} {
        puts stderr "pitch: $result"
        exit 1
    }
    puts "pitch: [lindex $argv 1] is $result um wide"
}
