# Cell descriptions and the arcs they imply

namespace eval fbs::describe {}

# A description is a Tcl dict text in cells/CELL/CELL.char; lines that start
# with # are comments.
proc fbs::describe::read_file {path} {
    if {![file readable $path]} {
        error "$path: no such cell description"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match {#*} [string trim $line]]} continue
        lappend lines $line
    }
    close $channel
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "$path: not a key and value list"
    }
    foreach key {cell about inputs outputs compare} {
        if {![dict exists $text $key]} {
            error "$path: no $key"
        }
    }
    set compare [dict get $text compare]
    if {[catch {dict size $compare}] || ![dict exists $compare kit] || ![dict exists $compare arcs]} {
        error "$path: compare needs kit and arcs"
    }
    foreach arc [dict get $compare arcs] {
        if {[llength $arc] != 4} {
            error "$path: compare arc \"$arc\" is not {input output kit_input kit_output}"
        }
    }
    if {[dict size [dict get $text outputs]] > 0 && [llength [dict get $text inputs]] == 0} {
        error "$path: outputs without inputs"
    }
    foreach {output function} [dict get $text outputs] {
        if {[catch {evaluate $function [dict get $text inputs] [lrepeat [llength [dict get $text inputs]] 0]} message]} {
            error "$path: function of $output: $message"
        }
    }
    return $text
}

# Width and height of a cell's LEF macro
proc fbs::describe::lef_size {path cell} {
    if {![file exists $path]} {
        error "$path: no such LEF file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set macro [string first "MACRO $cell\n" $text]
    if {$macro < 0} {
        error "$path: no MACRO $cell"
    }
    if {![regexp -start $macro {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$path: no SIZE line in MACRO $cell"
    }
    foreach value [list $width $height] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: SIZE $width BY $height is not a size"
        }
    }
    list $width $height
}

# Liberty function (! & | ^ and parentheses) of the named pins at 0/1 values
proc fbs::describe::evaluate {function pins values} {
    set text $function
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $text]} {
        error "function \"$function\" has a character other than ! & | ^ ( )"
    }
    set text [string map {& && | ||} $text]

    # longest names first, so that B2I does not eat B2I1
    set order [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $pins]
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
    foreach name $names {
        if {$name ni $pins} {
            error "function \"$function\" names $name, which is no input"
        }
    }
    foreach pin $order {
        set index [lsearch -exact $pins $pin]
        regsub -all "\\m${pin}\\M" $text [lindex $values $index] text
    }
    if {[catch {expr $text} value]} {
        error "function \"$function\" does not evaluate: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# Every (output, input, sense, side state) where toggling the input toggles
# the output. A side state is a dict of the other inputs' values.
proc fbs::describe::sensitised {description} {
    set inputs [dict get $description inputs]
    set count [llength $inputs]
    set found {}
    dict for {output function} [dict get $description outputs] {
        foreach pin $inputs {
            set position [lsearch -exact $inputs $pin]
            for {set code 0} {$code < (1 << $count)} {incr code} {
                if {($code >> ($count - 1 - $position)) & 1} continue
                set low [bits $code $count]
                set high [lreplace $low $position $position 1]
                set before [evaluate $function $inputs $low]
                set after [evaluate $function $inputs $high]
                if {$before == $after} continue
                set side {}
                foreach other $inputs value $low {
                    if {$other ne $pin} { dict set side $other $value }
                }
                lappend found [list $output $pin [expr {$after ? "positive_unate" : "negative_unate"}] $side]
            }
        }
    }
    return $found
}

proc fbs::describe::bits {code count} {
    set values {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend values [expr {($code >> $bit) & 1}]
    }
    return $values
}

# Timing groups: one per (output, input, sense), each with its side states
# and the `when` that selects them. A pin with one sense gets no `when`,
# because its sensitisation is implied.
proc fbs::describe::timing_groups {description} {
    set groups {}
    foreach entry [sensitised $description] {
        lassign $entry output pin sense side
        dict lappend states [list $output $pin $sense] $side
    }
    if {![info exists states]} {
        return {}
    }
    dict for {key sides} $states {
        lassign $key output pin sense
        set other [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        set when ""
        if {[dict exists $states [list $output $pin $other]]} {
            set when [condition $sides]
        }
        lappend groups [dict create output $output pin $pin sense $sense when $when sides $sides]
    }
    return $groups
}

# The smallest sum of minterms over the side pins that matter: a pin is
# dropped when the state set is closed under flipping it.
proc fbs::describe::condition {sides} {
    set pins [dict keys [lindex $sides 0]]
    set keep {}
    foreach pin $pins {
        set closed 1
        foreach side $sides {
            set flipped [dict replace $side $pin [expr {1 - [dict get $side $pin]}]]
            if {![has_state $sides $flipped]} { set closed 0; break }
        }
        if {!$closed} { lappend keep $pin }
    }
    set terms {}
    foreach side $sides {
        set term {}
        foreach pin $keep {
            lappend term [expr {[dict get $side $pin] ? $pin : "!$pin"}]
        }
        set term [join $term &]
        if {$term ni $terms} { lappend terms $term }
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [join [lmap term $terms {string cat ( $term )}] |]
}

# The when of exactly one side state
proc fbs::describe::minterm {side} {
    return [join [lmap {pin value} $side {expr {$value ? $pin : "!$pin"}}] &]
}

proc fbs::describe::has_state {sides state} {
    foreach side $sides {
        set equal 1
        dict for {pin value} $state {
            if {[dict get $side $pin] != $value} { set equal 0; break }
        }
        if {$equal} { return 1 }
    }
    return 0
}

# The transient runs: one per (input, side state) in which some output
# switches, with the outputs that switch and their direction on the input's
# rising edge.
proc fbs::describe::events {description} {
    set runs {}
    foreach entry [sensitised $description] {
        lassign $entry output pin sense side
        set key [list $pin $side]
        dict lappend runs $key $output [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    }
    set result {}
    dict for {key outputs} $runs {
        lassign $key pin side
        lappend result [dict create pin $pin side $side outputs $outputs]
    }
    return $result
}
