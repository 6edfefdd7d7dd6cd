# Liberty reader and table lookup

namespace eval fbs::libread {
    namespace export read_file cell cell_names pins pin name attribute number \
        timing internal_power table area capacitance lookup where

    # Newline, block comment, line comment, quoted string, continuation,
    # punctuation, bare word, and any other single character as garbage.
    variable token_pattern {\n|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|"(?:[^"\\\n]|\\.)*"|\\\r?\n|[{}();:,]|[^\s{}();:,"\\/]+|[^ \t\r]}

    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# A node is a dict of type, args, attributes (a flat name and value list in
# file order), children, file and line. A table group also has table, a dict
# of index_1, index_2 and values as numbers.

# Reading

# With a list of cell names, only the library header and those cells are
# parsed. The rest of the file is skipped unread, so garbling there goes
# unseen. Without the list the whole file is parsed and checked.
proc fbs::libread::read_file {path {cells ""}} {
    if {![file exists $path]} {
        error "$path: no such Liberty file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    if {$cells eq ""} {
        set library [Parse [Tokens $text $path 1] $path whole]
        if {$library eq ""} {
            error "$path: no library group"
        }
        return $library
    }

    set starts [regexp -all -indices -inline {\n[ \t]*cell[ \t]*\(} $text]
    if {[llength $starts] == 0} {
        error "$path: no cell groups"
    }
    set first [lindex $starts 0 0]
    set library [Parse [Tokens [string range $text 0 $first] $path 1] $path header]
    set bounds {}
    foreach start $starts {
        lappend bounds [expr {[lindex $start 0] + 1}]
    }
    lappend bounds [string length $text]

    set found {}
    foreach name $cells {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path: \"$name\" is not a cell name"
        }
        set hit [regexp -indices -inline \
            "\\n\[ \\t\]*cell\[ \\t\]*\\(\[ \\t\]*\"?$name\"?\[ \\t\]*\\)" $text]
        if {$hit eq ""} {
            error "$path: no cell $name"
        }
        set start [expr {[lindex $hit 0 0] + 1}]
        set end [lindex $bounds [expr {[lsearch -exact -integer $bounds $start] + 1}]]
        set line [expr {[CountLines [string range $text 0 $start-1]] + 1}]
        set slice [string range $text $start $end-1]
        set mode [expr {$end == [string length $text] ? "last" : "cell"}]
        lappend found [Parse [Tokens $slice $path $line] $path $mode]
    }
    dict lappend library children {*}$found
    return $library
}

proc fbs::libread::CountLines {text} {
    expr {[string length $text] - [string length [string map {\n ""} $text]]}
}

# Significant tokens and their line numbers, as two lists
proc fbs::libread::Tokens {text path line} {
    variable token_pattern
    set tokens {}
    set lines {}
    foreach token [regexp -all -inline $token_pattern $text] {
        set first [string index $token 0]
        if {$token eq "\n"} {
            incr line
        } elseif {$first eq "/" && [string length $token] > 1} {
            incr line [CountLines $token]
        } elseif {$first eq "\\" && [string index $token end] eq "\n"} {
            incr line
        } elseif {[string length $token] == 1 && ([string match {["\\/]} $token] || [string is space $token])} {
            if {$token eq "\""} {
                error "$path:$line: unterminated string"
            }
            error "$path:$line: unexpected character \"$token\""
        } else {
            lappend tokens $token
            lappend lines $line
            if {$first eq "\"" && [string first \n $token] >= 0} {
                incr line [CountLines $token]
            }
        }
    }
    return [list $tokens $lines]
}

# The modes are whole (one library group and nothing else), header (the
# library's opening up to its first cell, left open), cell (one cell group,
# then library-level statements) and last (as cell, then the library's close).
proc fbs::libread::Parse {tokenLines path mode} {
    lassign $tokenLines tokens lines
    set count [llength $tokens]
    set stack {}
    set top ""
    set closedLibrary 0
    set i 0
    while {$i < $count} {
        set token [lindex $tokens $i]
        set line [lindex $lines $i]

        if {$token eq "\}"} {
            if {[llength $stack] == 0} {
                if {$mode eq "last" && !$closedLibrary} {
                    set closedLibrary 1
                    incr i
                    continue
                }
                error "$path:$line: unbalanced braces, \"\}\" closes no group"
            }
            set node [FinishGroup [lindex $stack end] $path]
            set stack [lrange $stack 0 end-1]
            if {[llength $stack] == 0} {
                if {$top ne "" && $mode eq "whole"} {
                    error "$path:$line: a second top-level group"
                }
                if {$top eq ""} {
                    set top $node
                }
            } else {
                set parent [lindex $stack end]
                dict lappend parent children $node
                lset stack end $parent
            }
            incr i
            continue
        }
        if {$closedLibrary} {
            error "$path:$line: \"$token\" after the library's closing brace"
        }

        if {![IsWord $token]} {
            error "$path:$line: expected a name, found \"$token\""
        }
        set next [lindex $tokens $i+1]
        if {$next eq ":"} {
            set value [lindex $tokens $i+2]
            if {$i + 2 >= $count || !([IsWord $value] || [IsString $value])} {
                error "$path:$line: attribute $token has no value"
            }
            if {[lindex $tokens $i+3] ne ";"} {
                error "$path:$line: expected \";\" after $token : $value"
            }
            set statement [list attribute $token [Unquote $value]]
            incr i 4
        } elseif {$next eq "("} {
            set args {}
            set argLines {}
            set j [expr {$i + 2}]
            set expectValue 1
            while {1} {
                if {$j >= $count} {
                    error "$path:$line: unclosed \"(\" after $token"
                }
                set item [lindex $tokens $j]
                if {$item eq ")"} {
                    if {$expectValue && [llength $args] > 0} {
                        error "$path:[lindex $lines $j]: missing value before \")\" in $token"
                    }
                    break
                }
                if {$expectValue} {
                    if {!([IsWord $item] || [IsString $item])} {
                        error "$path:[lindex $lines $j]: unexpected \"$item\" in $token (...)"
                    }
                    lappend args [Unquote $item]
                    lappend argLines [lindex $lines $j]
                    set expectValue 0
                } elseif {$item eq ","} {
                    set expectValue 1
                } else {
                    error "$path:[lindex $lines $j]: expected \",\" or \")\" in $token (...), found \"$item\""
                }
                incr j
            }
            set after [lindex $tokens $j+1]
            if {$after eq "\{"} {
                lappend stack [dict create type $token args $args attributes {} \
                    children {} file $path line $line]
                set i [expr {$j + 2}]
                continue
            } elseif {$after eq ";"} {
                set statement [list attribute $token $args]
                if {$token eq "values" && [llength $stack] > 0} {
                    set group [lindex $stack end]
                    dict set group values_lines $argLines
                    lset stack end $group
                }
                set i [expr {$j + 2}]
            } else {
                error "$path:$line: expected \";\" or \"\{\" after $token (...)"
            }
        } else {
            error "$path:$line: expected \":\" or \"(\" after $token"
        }

        if {[llength $stack] == 0} {
            if {$mode eq "whole" || $mode eq "header"} {
                error "$path:$line: attribute $token outside any group"
            }
            continue
        }
        set group [lindex $stack end]
        dict lappend group attributes [lindex $statement 1] [lindex $statement 2]
        lset stack end $group
    }

    switch -- $mode {
        header {
            if {[llength $stack] != 1} {
                error "$path: the library group does not open cleanly before the first cell"
            }
            return [lindex $stack 0]
        }
        default {
            set lastLine [lindex $lines end]
            if {[llength $stack] > 0} {
                set open [lindex $stack end]
                error "$path:$lastLine: unbalanced braces, the text ends inside\
                    [dict get $open type] ([join [dict get $open args] {, }]) of line [dict get $open line]"
            }
            if {$mode eq "last" && !$closedLibrary} {
                error "$path:$lastLine: unbalanced braces, the text ends inside the library group"
            }
            return $top
        }
    }
}

proc fbs::libread::IsWord {token} {
    expr {$token ne "" && ![string match {[{}();:,"]} [string index $token 0]]}
}

proc fbs::libread::IsString {token} {
    expr {[string index $token 0] eq "\""}
}

proc fbs::libread::Unquote {token} {
    if {[IsString $token]} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Tables are checked as their groups close, so that a garbled table fails
# the read even where no one looks it up.
proc fbs::libread::FinishGroup {node path} {
    set attributes [dict get $node attributes]
    if {![dict exists $attributes values]} {
        return $node
    }
    set line [dict get $node line]
    set where "$path:$line: [dict get $node type]"
    if {[dict exists $attributes index_3]} {
        error "$where: three-index tables are not read"
    }
    set table {}
    foreach key {index_1 index_2} {
        if {[dict exists $attributes $key]} {
            set raw [dict get $attributes $key]
            if {[llength $raw] != 1} {
                error "$where: $key is not one quoted list"
            }
            set numbers [Numbers [lindex $raw 0] "$where $key"]
            for {set k 1} {$k < [llength $numbers]} {incr k} {
                if {[lindex $numbers $k] <= [lindex $numbers $k-1]} {
                    error "$where: $key does not rise"
                }
            }
            dict set table $key $numbers
        } else {
            dict set table $key {}
        }
    }
    set rowLines [dict get $node values_lines]
    set rows {}
    foreach raw [dict get $attributes values] rowLine $rowLines {
        lappend rows [Numbers $raw "$path:$rowLine: [dict get $node type] values"]
    }

    set size1 [llength [dict get $table index_1]]
    set size2 [llength [dict get $table index_2]]
    if {$size1 == 0 && $size2 > 0} {
        error "$where: index_2 without index_1"
    }
    if {$size1 == 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            error "$where: a table without indices must hold one value"
        }
    } elseif {$size2 == 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != $size1} {
            error "$where: values do not match index_1 ($size1 values in one row)"
        }
    } else {
        if {[llength $rows] != $size1} {
            error "$where: [llength $rows] values rows for $size1 index_1 points"
        }
        foreach row $rows rowLine $rowLines {
            if {[llength $row] != $size2} {
                error "$path:$rowLine: [dict get $node type] values row has [llength $row] values\
                    for $size2 index_2 points"
            }
        }
    }
    dict set table values $rows
    dict set node table $table
    dict unset node values_lines
    return $node
}

proc fbs::libread::Numbers {text where} {
    variable number_pattern
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp "^$number_pattern\$" $item]} {
            error "$where: \"$item\" is not a number"
        }
        lappend numbers [expr {double($item)}]
    }
    return $numbers
}

# Access

proc fbs::libread::where {node} {
    return "[dict get $node file]:[dict get $node line]"
}

proc fbs::libread::name {node} {
    lindex [dict get $node args] 0
}

proc fbs::libread::Children {node type} {
    set found {}
    foreach child [dict get $node children] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc fbs::libread::attribute {node key args} {
    set attributes [dict get $node attributes]
    if {[dict exists $attributes $key]} {
        return [dict get $attributes $key]
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "[where $node]: [dict get $node type] ([name $node]) has no $key"
}

proc fbs::libread::number {node key} {
    variable number_pattern
    set value [attribute $node $key]
    if {![regexp "^$number_pattern\$" $value]} {
        error "[where $node]: $key of [dict get $node type] ([name $node]) is \"$value\", not a number"
    }
    return [expr {double($value)}]
}

proc fbs::libread::cell_names {library} {
    lmap cell [Children $library cell] {name $cell}
}

proc fbs::libread::cell {library cellName} {
    foreach cell [Children $library cell] {
        if {[name $cell] eq $cellName} {
            return $cell
        }
    }
    error "[dict get $library file]: no cell $cellName"
}

proc fbs::libread::pins {cell} {
    Children $cell pin
}

proc fbs::libread::pin {cell pinName} {
    foreach pin [Children $cell pin] {
        if {[name $pin] eq $pinName} {
            return $pin
        }
    }
    error "[where $cell]: cell [name $cell] has no pin $pinName"
}

proc fbs::libread::timing {pin} {
    Children $pin timing
}

proc fbs::libread::internal_power {pin} {
    Children $pin internal_power
}

# Table of a timing or power group, such as cell_rise or rise_power
proc fbs::libread::table {group kind} {
    set found [Children $group $kind]
    if {[llength $found] == 0} {
        error "[where $group]: [dict get $group type] group has no $kind table"
    }
    if {[llength $found] > 1} {
        error "[where $group]: [dict get $group type] group has [llength $found] $kind tables"
    }
    set node [lindex $found 0]
    if {![dict exists $node table]} {
        error "[where $node]: $kind has no values"
    }
    return [dict get $node table]
}

proc fbs::libread::area {cell} {
    number $cell area
}

proc fbs::libread::capacitance {pin} {
    number $pin capacitance
}

# Lookup

# Bilinear in index_1 (input transition, ns) and index_2 (load, pF). Outside
# the grid the end segments carry on straight.
proc fbs::libread::lookup {table slew load} {
    foreach {label value} [list slew $slew load $load] {
        if {![string is double -strict $value]} {
            error "lookup: $label \"$value\" is not a number"
        }
    }
    set values [dict get $table values]
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    if {[llength $index1] == 0} {
        return [lindex $values 0 0]
    }
    lassign [Segment $index1 $slew] i0 i1 u
    if {[llength $index2] == 0} {
        set row [lindex $values 0]
        return [expr {(1 - $u) * [lindex $row $i0] + $u * [lindex $row $i1]}]
    }
    lassign [Segment $index2 $load] j0 j1 v
    set v00 [lindex $values $i0 $j0]
    set v01 [lindex $values $i0 $j1]
    set v10 [lindex $values $i1 $j0]
    set v11 [lindex $values $i1 $j1]
    expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
        + $u * (1 - $v) * $v10 + $u * $v * $v11}
}

# The two points of the segment that holds x, or of the end segment nearest
# it, and x's fraction along that segment
proc fbs::libread::Segment {points x} {
    set last [expr {[llength $points] - 1}]
    if {$last == 0} {
        return {0 0 0.0}
    }
    set i 0
    while {$i < $last - 1 && $x > [lindex $points $i+1]} {
        incr i
    }
    set low [lindex $points $i]
    set high [lindex $points $i+1]
    list $i [expr {$i + 1}] [expr {($x - $low) / ($high - $low)}]
}
