# Worker pool and result parsing of the characteriser

namespace eval fbs::run {
    variable running 0
    variable queue {}
    variable failures {}
    variable done 0
}

# ngspice start-up file of every run folder: the kit's compact models, one
# thread
proc fbs::run::spiceinit {folder} {
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach path [lsort [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        lappend lines "osdi $path"
    }
    if {[llength $lines] == 2} {
        error "no compiled device models under $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs every deck (a list of paths) in its own folder, $workers at a time,
# and stops with the paths of those that failed.
proc fbs::run::pool {decks workers {simulator ngspice}} {
    variable running 0
    variable queue $decks
    variable failures {}
    variable done 0
    variable total [llength $decks]
    variable command $simulator

    if {$workers < 1} {
        error "the worker count must be 1 or more, not $workers"
    }
    while {$running < $workers && [llength $queue] > 0} {
        start
    }
    while {$running > 0} {
        vwait [namespace current]::done
    }
    if {[llength $failures] > 0} {
        error "failed simulations:\n[join $failures \n]"
    }
}

proc fbs::run::start {} {
    variable queue
    variable running
    variable command
    set deck [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set folder [file dirname $deck]
    set name [file tail $deck]
    set log [file rootname $name].log
    set script "cd [list $folder] && exec $command -b [list $name] > [list $log] 2>&1"
    set channel [open |[list sh -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finish $channel $deck]
    incr running
}

proc fbs::run::finish {channel deck} {
    variable running
    variable failures
    variable queue
    variable done
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$deck: ngspice ended with an error ($message)"
    } elseif {[set problem [log_errors [file rootname $deck].log]] ne ""} {
        lappend failures "$deck: $problem"
    }
    incr running -1
    if {[llength $queue] > 0 && [llength $failures] == 0} {
        start
    }
    incr done
}

# The first line of a log that voids its results
proc fbs::run::log_errors {log} {
    if {![file readable $log]} {
        return "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find a valid modelname} $line]} {
            return "ngspice: [string trim $line]"
        }
    }
    return ""
}

# Lines "FBS KEY... name=value ..." of a log, as a dict from the keys to a
# dict of values. Every value must be a number.
proc fbs::run::results {log keys} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![string match {FBS *} $line]} continue
        set words [lrange $line 1 end]
        set key [lrange $words 0 [expr {$keys - 1}]]
        set values {}
        foreach pair [lrange $words $keys end] {
            if {![regexp {^([A-Za-z_0-9]+)=(.*)$} $pair -> name value]} {
                error "$log: unreadable result \"$pair\""
            }
            if {![string is double -strict $value]} {
                error "$log: $name of [join $key { }] is \"$value\", not a number (a failed measure?)"
            }
            dict set values $name $value
        }
        if {[dict exists $found $key]} {
            error "$log: two results for [join $key { }]"
        }
        dict set found $key $values
    }
    return $found
}
