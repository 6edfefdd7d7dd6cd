#!/usr/bin/env tclsh
# Levels and arrivals of boothenc under its design load, from boothenc_load.txt.

set here [file dirname [file normalize [info script]]]
source [file join $here encoder_walk.tcl]
source [file join $here .. verify booth_ref.tcl]

namespace eval fbs::encbench {
    variable outputs {NEG NEGB X XB Z ZB}
    variable columns {time B2I1 B2I B2IM1 NEG NEGB X XB Z ZB}
}

# Data file: a header of vector names, then rows of numbers on one time scale.
proc fbs::encbench::read_data {path} {
    variable columns
    if {![file readable $path]} {
        error "no simulation output at $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names {}
    foreach name $header {
        lappend names [string toupper [regsub {^v\((.*)\)$} $name {\1}]]
    }
    if {$names ne [string toupper $columns]} {
        close $channel
        error "$path: unexpected columns \"$header\""
    }
    set rows {}
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $columns]} {
            close $channel
            error "$path:$line_number: expected [llength $columns] numbers"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "$path:$line_number: not a number \"$value\""
            }
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$path: no data rows"
    }
    return $rows
}

proc fbs::encbench::column {name} {
    variable columns
    return [lsearch -exact $columns $name]
}

# Index of the last row at or before time t (rows are on a uniform grid).
proc fbs::encbench::row_at {rows t} {
    set t0 [lindex $rows 0 0]
    set step [expr {[lindex $rows 1 0] - $t0}]
    set index [expr {int(floor(($t - $t0) / $step + 1e-6))}]
    if {$index < 0 || $index >= [llength $rows]} {
        error "time $t lies outside the simulated span"
    }
    return $index
}

# Times at which signal name crosses level between times from and to,
# linearly interpolated.
proc fbs::encbench::crossings {rows name level from to} {
    set col [column $name]
    set first [row_at $rows $from]
    set last [row_at $rows $to]
    set times {}
    set previous [lindex $rows $first $col]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set value [lindex $rows $i $col]
        if {($previous - $level) * ($value - $level) <= 0 && $previous != $value &&
            $value != $level} {
            set t1 [lindex $rows [expr {$i - 1}] 0]
            set t2 [lindex $rows $i 0]
            lappend times [expr {$t1 + ($level - $previous) * ($t2 - $t1) / ($value - $previous)}]
        }
        set previous $value
    }
    return $times
}

proc fbs::encbench::crossing {rows name level from to} {
    return [lindex [crossings $rows $name $level $from $to] 0]
}

proc fbs::encbench::expected {state} {
    set bits [list [expr {($state >> 2) & 1}] [expr {($state >> 1) & 1}] [expr {$state & 1}]]
    return [fbs::ref::encode {*}$bits]
}

proc fbs::encbench::state_name {state} {
    return [format %d%d%d [expr {($state >> 2) & 1}] [expr {($state >> 1) & 1}] [expr {$state & 1}]]
}

# Walk timing must match benches/boothenc_load.tcl.
proc fbs::encbench::analyse {rows vdd period start} {
    variable outputs
    set walk [fbs::walk::states]
    set half [expr {$vdd / 2.0}]
    set end_time [lindex $rows end 0]

    # settled levels, sampled 20 ps before each state ends
    set worst_pct 0.0
    set misses {}
    for {set s 0} {$s < [llength $walk]} {incr s} {
        set sample [expr {$s + 1 < [llength $walk] ? $start + $s * $period - 20e-12 : $end_time - 20e-12}]
        set want [expected [lindex $walk $s]]
        set row [lindex $rows [row_at $rows $sample]]
        foreach out $outputs {
            set rail [expr {[dict get $want $out] ? $vdd : 0.0}]
            set pct [expr {abs([lindex $row [column $out]] - $rail) / $vdd * 100.0}]
            if {$pct > $worst_pct} { set worst_pct $pct }
            if {$pct > 10.0} {
                lappend misses [format "state %s %s %.1f %% from its rail" \
                    [state_name [lindex $walk $s]] $out $pct]
            }
        }
    }

    # arrivals after each transition, from the input's 50 % point
    set report {}
    set worst_skew 0.0
    set skew_misses {}
    set glitches 0
    set unswitched {}
    set slowest 0.0
    set slowest_at ""
    for {set k 1} {$k < [llength $walk]} {incr k} {
        set from [lindex $walk [expr {$k - 1}]]
        set to [lindex $walk $k]
        set edge [expr {$start + ($k - 1) * $period}]
        set window_end [expr {$edge + $period - 30e-12}]
        set t_in {}
        foreach pin {B2I1 B2I B2IM1} bit {2 1 0} {
            if {(($from ^ $to) >> $bit) & 1} {
                set t_in [crossing $rows $pin $half $edge $window_end]
                break
            }
        }
        if {$t_in eq ""} {
            error "transition [state_name $from] to [state_name $to]: input never crosses mid-rail"
        }
        set before [expected $from]
        set after [expected $to]
        set arrivals [dict create]
        foreach out $outputs {
            set switches [expr {[dict get $before $out] != [dict get $after $out]}]
            set crossings [llength [crossings $rows $out $half $edge $window_end]]
            if {$switches} {
                set t_out [crossing $rows $out $half $edge $window_end]
                if {$t_out eq ""} {
                    lappend unswitched [format "%s>%s %s" [state_name $from] [state_name $to] $out]
                    continue
                }
                set arrival [expr {($t_out - $t_in) * 1e12}]
                dict set arrivals $out $arrival
                if {$arrival > $slowest} {
                    set slowest $arrival
                    set slowest_at [format "%s>%s %s" [state_name $from] [state_name $to] $out]
                }
                incr glitches [expr {$crossings - 1}]
            } else {
                incr glitches $crossings
            }
        }
        set text [format "%s>%s" [state_name $from] [state_name $to]]
        foreach out $outputs {
            if {[dict exists $arrivals $out]} {
                append text [format " %s %.1f" $out [dict get $arrivals $out]]
            } else {
                append text " $out -"
            }
        }
        # NEG against the selects, where both switch
        set skew {}
        if {[dict exists $arrivals NEG]} {
            foreach select {X XB Z ZB} {
                if {[dict exists $arrivals $select]} {
                    set d [expr {abs([dict get $arrivals NEG] - [dict get $arrivals $select])}]
                    if {$skew eq "" || $d > $skew} { set skew $d }
                }
            }
        }
        if {$skew ne ""} {
            append text [format " skew %.1f" $skew]
            if {$skew > $worst_skew} { set worst_skew $skew }
            if {$skew > 10.0} {
                lappend skew_misses [format "%s>%s" [state_name $from] [state_name $to]]
            }
        }
        lappend report $text
    }
    return [dict create worst_pct $worst_pct misses $misses report $report \
        worst_skew $worst_skew skew_misses $skew_misses glitches $glitches \
        unswitched $unswitched slowest $slowest slowest_at $slowest_at]
}

proc fbs::encbench::main {argv} {
    global env
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set vdd $env(SIGNOFF_VDD)
    set rows [read_data [file join $dir boothenc_load.txt]]
    set result [analyse $rows $vdd 1000e-12 500e-12]
    foreach line [dict get $result report] {
        puts "transition $line"
    }
    foreach line [dict get $result misses] {
        puts "level miss: $line"
    }
    foreach item [dict get $result unswitched] {
        puts "no switching within the state: $item"
    }
    puts "skew over 10 ps: [join [dict get $result skew_misses] { }]"
    puts "slowest arrival: [dict get $result slowest_at]"
    puts [format "level_worst_pct = %.2f" [dict get $result worst_pct]]
    puts "level_misses = [llength [dict get $result misses]]"
    puts [format "neg_select_skew_ps = %.1f" [dict get $result worst_skew]]
    puts "skew_misses = [llength [dict get $result skew_misses]]"
    puts "glitches = [dict get $result glitches]"
    puts "unswitched = [llength [dict get $result unswitched]]"
    puts [format "slowest_ps = %.1f" [dict get $result slowest]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fbs::encbench::main $argv} message]} {
        puts stderr "boothenc_load_post: $message"
        exit 1
    }
}
