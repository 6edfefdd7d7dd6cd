# Encoder input walk: every ordered pair of the eight states once.

namespace eval fbs::walk {}

# Hierholzer's walk on the complete directed graph of eight states, so that
# 57 states give all 56 transitions, started from state 0.
proc fbs::walk::states {} {
    for {set s 0} {$s < 8} {incr s} {
        set next($s) {}
        for {set t 7} {$t >= 0} {incr t -1} {
            if {$t != $s} { lappend next($s) $t }
        }
    }
    set stack {0}
    set walk {}
    while {[llength $stack]} {
        set s [lindex $stack end]
        if {[llength $next($s)]} {
            set t [lindex $next($s) end]
            set next($s) [lrange $next($s) 0 end-1]
            lappend stack $t
        } else {
            lappend walk $s
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

proc fbs::walk::transitions {walk} {
    set pairs {}
    foreach from [lrange $walk 0 end-1] to [lrange $walk 1 end] {
        lappend pairs [list $from $to]
    }
    return $pairs
}

# PWL source text for one input bit of the walk: state bit $bit (2 is B2I1,
# 1 is B2I, 0 is B2IM1), one state per period. The ramp is the deck's
# parameter $ramp (0 to 100 %), so one deck serves every corner.
proc fbs::walk::pwl {walk bit period_ps ramp start_ps} {
    set level [expr {([lindex $walk 0] >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{vdd}" : "0"}]]
    set time $start_ps
    foreach state [lrange $walk 1 end] {
        set new [expr {($state >> $bit) & 1}]
        if {$new != $level} {
            lappend points ${time}p [expr {$level ? "{vdd}" : "0"}]
            lappend points "{${time}p + $ramp}" [expr {$new ? "{vdd}" : "0"}]
            set level $new
        }
        incr time $period_ps
    }
    return "pwl([join $points { }])"
}
