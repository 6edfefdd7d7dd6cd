# Tests of the characteriser

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char char.tcl]
set cases [file join $root tests cases char rbuf]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

proc scratch {name} {
    set folder [file join $::root build tests char_$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set xor_cell {cell x about {} inputs {A B C} outputs {Y (A^B)} compare {kit none arcs {}}}
set and_cell {cell a about {} inputs {A B} outputs {Y (A&B)} compare {kit none arcs {}}}

# functions
test evaluate-1 {longer pin names are substituted first} {
    fbs::describe::evaluate {(B2I^B2IM1)&!B2I1} {B2I1 B2I B2IM1} {0 1 0}
} 1
test evaluate-2 {a name that is no input fails} -body {
    fbs::describe::evaluate {A&nokit} {A B} {1 1}
} -returnCodes error -match glob -result {*names nokit*}
test evaluate-3 {an operator Liberty functions do not use here fails} -body {
    fbs::describe::evaluate {A+B} {A B} {1 1}
} -returnCodes error -match glob -result {*character*}

# arcs
test groups-1 {an AND gate's arcs are unate and carry no when} {
    lmap group [fbs::describe::timing_groups $and_cell] {
        list [dict get $group pin] [dict get $group sense] [dict get $group when] [llength [dict get $group sides]]
    }
} {{A positive_unate {} 1} {B positive_unate {} 1}}
test groups-2 {an XOR's arcs split by sense, with the pin that does not matter dropped} {
    lmap group [fbs::describe::timing_groups $xor_cell] {
        list [dict get $group pin] [dict get $group sense] [dict get $group when] [llength [dict get $group sides]]
    }
} {{A positive_unate !B 2} {A negative_unate B 2} {B positive_unate !A 2} {B negative_unate A 2}}
test groups-3 {a when of two terms} {
    fbs::describe::condition {{A 0 B 0} {A 1 B 1}}
} {(!A&!B)|(A&B)}
test events-1 {one run for each input and side state, with every output that switches} {
    llength [fbs::describe::events $xor_cell]
} 8

# complementary pairs: S and SB switch together, and S = 1 needs A = 1, so
# A never switches Y on its own
set pair_cell {cell p about {} inputs {A B S SB} outputs {Y ((A&S)|(B&SB))}
    pairs {S SB} legal {(S^SB)&(!S|A)} compare {kit none arcs {}}}
test pairs-1 {the second pin of a pair gets the first pin's runs with the opposite sense} {
    lmap group [fbs::describe::timing_groups $pair_cell] {
        list [dict get $group pin] [dict get $group sense] [dict get $group when] \
            [dict get $group run_pin] [dict get $group run_sense]
    }
} {{B positive_unate {} B positive_unate} {S positive_unate {} S positive_unate} {SB negative_unate {} S positive_unate}}
test pairs-2 {runs toggle only free pins, between legal states} {
    lmap event [fbs::describe::events $pair_cell] {
        list [dict get $event pin] [dict get $event side] [dict get $event values]
    }
} {{B {A 0 S 0} {0 0 0 1}} {B {A 1 S 0} {1 0 0 1}} {S {A 1 B 0} {1 0 0 1}}}
test pairs-3 {leakage states are the legal ones} {
    lmap state [fbs::describe::states $pair_cell] {lindex $state 1}
} {{0 0 0 1} {0 1 0 1} {1 0 0 1} {1 0 1 0} {1 1 0 1} {1 1 1 0}}
test pairs-4 {a pair naming no input fails} -body {
    fbs::describe::read_file [write [file join [scratch describe] pair.char] \
        "cell p about {} inputs {A S} outputs {Y (A&S)} pairs {S nokit} compare {kit none arcs {}}"]
} -returnCodes error -match glob -result {*pair S nokit names nokit, which is no input}

# descriptions
test describe-1 {a missing description fails} -body {
    fbs::describe::read_file [file join [scratch describe] nokit.char]
} -returnCodes error -match glob -result {*no such cell description}
test describe-2 {an odd word count fails} -body {
    fbs::describe::read_file [write [file join [scratch describe] odd.char] "cell x about"]
} -returnCodes error -match glob -result {*not a key and value list}
test describe-3 {a description without outputs fails} -body {
    fbs::describe::read_file [write [file join [scratch describe] short.char] "cell x about {} inputs A compare {}"]
} -returnCodes error -match glob -result {*no outputs}

# results of a deck
test results-1 {a results line is read} {
    set log [write [file join [scratch results] ok.log] "noise\nFBS 0 1 d=1.5e-10 s=3e-11\n"]
    fbs::run::results $log 2
} {{0 1} {d 1.5e-10 s 3e-11}}
test results-2 {a failed measure fails with the log's path} -body {
    set log [write [file join [scratch results] failed.log] "FBS 0 0 d=Error\n"]
    fbs::run::results $log 2
} -returnCodes error -match glob -result {*failed.log: d of 0 0 is "Error", not a number*}
test results-3 {a garbled pair fails} -body {
    set log [write [file join [scratch results] garbled.log] "FBS 0 0 d1.5e-10\n"]
    fbs::run::results $log 2
} -returnCodes error -match glob -result {*garbled.log: unreadable result*}
test results-4 {two results for one point fail} -body {
    set log [write [file join [scratch results] twice.log] "FBS 0 0 d=1\nFBS 0 0 d=2\n"]
    fbs::run::results $log 2
} -returnCodes error -match glob -result {*two results*}
test log-1 {an error line of ngspice voids the run} {
    fbs::run::log_errors [write [file join [scratch log] run.log] "Note: ok\nError: measure d out of interval\n"]
} {ngspice: Error: measure d out of interval}
test log-2 {a missing log voids the run} {
    fbs::run::log_errors [file join [scratch log] none.log]
} "no log [file join $root build tests char_log none.log]"

# worker pool
test pool-1 {a failed simulation stops the run with the deck's path} -body {
    set folder [scratch pool]
    write [file join $folder deck.sp] "* empty\n"
    fbs::run::pool [list [file join $folder deck.sp]] 1 false
} -returnCodes error -match glob -result "*[file join $root build tests char_pool deck.sp]: ngspice ended with an error*"
test pool-2 {no workers is refused} -body {
    fbs::run::pool {} 0
} -returnCodes error -result {the worker count must be 1 or more, not 0}

# corners of the limits file
test corners-1 {both corners of the locked limits} {
    lmap corner [fbs::char::corners [file join $root signoff fused_booth_slice.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} {{typ_1p20V_25C tt 1.2 25} {slow_1p08V_125C ss 1.08 125}}
test corners-2 {a garbled corner line fails} -body {
    fbs::char::corners [write [file join [scratch corners] bad.toml] "\[\[corner\]\]\nname typ\n"]
} -returnCodes error -match glob -result {*unreadable corner line*}
test corners-3 {a corner without a process fails} -body {
    fbs::char::corners [write [file join [scratch corners] short.toml] "\[\[corner\]\]\nname = \"typ\"\nvdd = 1.2\ntemp = 25\n"]
} -returnCodes error -match glob -result {*has no process}
test corners-4 {a file without corners fails} -body {
    fbs::char::corners [write [file join [scratch corners] none.toml] "kind = \"cells\"\n"]
} -returnCodes error -match glob -result {*no corners}

# figures of one run: an inverter-like event where Y falls on the input's rise
proc values {level_a level_b} {
    dict create q_a -60e-15 i_a -1e-6 c_a -2.4e-15 d_a_y 50e-12 s_a_y 30e-12 v_a_y $level_a \
        q_b -80e-15 i_b -1e-6 c_b 2.4e-15 d_b_y 60e-12 s_b_y 40e-12 v_b_y $level_b i_end -1e-6
}
set event {pin A side {} outputs {Y fall}}
set times {t1 0.2 t2 2.2 end 4.2}

test energy-1 {supply energy less leakage, less the load's CV2 on the rising edge} {
    set figures [fbs::char::edge_figures $event [values 0.0 1.2] 1.2 0.01 $times run.log]
    # edge a: 72 fJ from the supply, 1.2 uW for 2 ns is 2.4 fJ of leakage, Y falls
    # edge b: 96 fJ, 2.4 fJ of leakage, 10 fF at 1.2 V is 14.4 fJ for the rising Y
    list [format %.2f [expr {[dict get $figures a outputs Y energy] * 1e15}]] \
        [format %.2f [expr {[dict get $figures b outputs Y energy] * 1e15}]] \
        [format %.2f [expr {[dict get $figures a input] * 1e15}]]
} {69.60 79.20 2.00}
test settle-1 {an output 1.9 % from its rail has settled} -body {
    fbs::char::edge_figures $event [values 0.0228 1.2] 1.2 0.01 $times run.log
    return ok
} -result ok
test settle-2 {an output 2.1 % from its rail has not} -body {
    fbs::char::edge_figures $event [values 0.0252 1.2] 1.2 0.01 $times run.log
} -returnCodes error -match glob -result {run.log: Y has not settled at the end of edge a*}

# the slowest side state, at each grid point: runs 0 and 1 are A rising
# with B low, C low and high; the others stay at 10 ps
proc measured {first second} {
    set result {}
    foreach index {0 1 2 3 4 5 6 7} {
        set delay 10e-12
        set transition 5e-12
        if {$index == 0} { lassign [list $first 11e-12] delay transition }
        if {$index == 1} { lassign [list $second 22e-12] delay transition }
        foreach edge {a b} way {rise fall} {
            dict set result $index {0 0} $edge outputs Y \
                [dict create way $way delay $delay transition $transition energy 1e-15]
        }
    }
    return $result
}
proc first_group {measured} {
    set group [lindex [fbs::char::tables $::xor_cell $measured] 0]
    list [dict get $group when] [format %.3g [dict get $group cell_rise]] \
        [format %.3g [dict get $group rise_transition]]
}
test worst-1 {the slower side state is kept, first of two} -setup {
    set fbs::char::slews {0.1}
    set fbs::char::loads {0.01}
    set fbs::char::rank_point {0 0}
} -body {
    first_group [measured 90e-12 70e-12]
} -result {!B 0.09 0.011}
test worst-2 {the slower side state is kept, second of two} -body {
    first_group [measured 70e-12 90e-12]
} -result {!B 0.09 0.022}
proc second_group {measured} {
    set group [lindex [fbs::char::tables $::xor_cell $measured] 1]
    list [dict get $group when] [format %.3g [dict get $group cell_rise]]
}
test early-1 {the faster side state gets a group of its own, second of two} -body {
    second_group [measured 90e-12 70e-12]
} -result {!B&C 0.07}
test early-2 {the faster side state gets a group of its own, first of two} -body {
    second_group [measured 70e-12 90e-12]
} -result {!B&!C 0.07}

# one cell through ngspice: a 1 kohm resistor into the grid's loads. With a
# 31 ps ramp and tau = R C, the 50 % delay is 0.693 tau and the 20-80 %
# transition ln(4) tau, so a factor of two or a swapped edge shows.
test rbuf-1 {a resistor's delay and transition against R C} -constraints ngspice -body {
    set fbs::char::slews {0.0186 0.0966}
    set fbs::char::loads {0.001 0.108}
    set out [scratch rbuf]
    fbs::char::main [list -jobs 2 -corners typ_1p20V_25C -work [file join $out work] \
        -out $out -lef $cases -netlists $cases -cells $cases rbuf]
    set lib [file join $out fused_booth_slice_typ_1p20V_25C.lib]
    set channel [open $lib]
    set text [read $channel]
    close $channel
    regexp {cell_rise \(fbs_delay_2x2\) \{.*?values \( \\\n\s*"([^"]*)"} $text -> first_row
    regexp {rise_transition \(fbs_delay_2x2\) \{.*?values \( \\\n\s*"([^"]*)"} $text -> slew_row
    regexp {rise_capacitance : ([0-9.e-]+);} $text -> capacitance
    set tau [expr {1e3 * 0.108e-12 * 1e9}]
    list [expr {abs([lindex [split $first_row ,] 1] / (0.693 * $tau) - 1) < 0.02}] \
        [expr {abs([lindex [split $slew_row ,] 1] / (log(4) * $tau) - 1) < 0.02}] \
        [expr {abs($capacitance / 0.001 - 1) < 0.05}]
} -result {1 1 1}

cleanupTests
