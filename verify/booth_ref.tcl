# Radix-4 Booth reference model, encoder and decoder bit

namespace eval fbs::ref {
    namespace export encode decode_bit row row_value product check_product \
        parse_table read_table

    variable columns {d_i b2i1 b2i b2im1 NEG X Z}
}

# Input checks

proc fbs::ref::CheckBit {name value} {
    if {$value ne "0" && $value ne "1"} {
        error "$name must be 0 or 1, got \"$value\""
    }
}

# Only plain decimal is taken, because Tcl's expr would read 010 as octal
# and 0x7f as hex, and we want a typo to fail rather than turn into another
# operand.
proc fbs::ref::CheckInteger {name value low high} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
        error "$name must be a decimal integer, got \"$value\""
    }
    if {$value < $low || $value > $high} {
        error "$name must be in $low to $high, got $value"
    }
}

proc fbs::ref::CheckOperands {a b} {
    CheckInteger a $a -128 127
    CheckInteger b $b -128 127
}

# Unchecked cores

proc fbs::ref::Encode {b2i1 b2i b2im1} {
    set x [expr {$b2i ^ $b2im1}]
    set zb [expr {($b2i1 & $b2i & $b2im1) | !($b2i1 | $b2i | $b2im1)}]
    dict create NEG $b2i1 NEGB [expr {!$b2i1}] X $x XB [expr {!$x}] \
        Z [expr {!$zb}] ZB $zb
}

proc fbs::ref::DecodeBit {neg x z a_j a_jm1} {
    set twox [expr {!$x && $z}]
    expr {$neg ^ (($x && $a_j) || ($twox && $a_jm1))}
}

proc fbs::ref::Row {a b i} {
    set abits [expr {$a & 0xff}]
    set bbits [expr {($b & 0xff) << 1}]
    set window [expr {($bbits >> (2 * $i)) & 7}]
    set state [Encode [expr {$window >> 2}] [expr {($window >> 1) & 1}] \
        [expr {$window & 1}]]
    set neg [dict get $state NEG]
    set x [dict get $state X]
    set z [dict get $state Z]

    # A extended by one bit at each end
    set extended [expr {($abits << 1) | (($abits & 0x80) << 2)}]

    set pp {}
    for {set j 0} {$j < 9} {incr j} {
        set a_j [expr {($extended >> ($j + 1)) & 1}]
        set a_jm1 [expr {($extended >> $j) & 1}]
        lappend pp [DecodeBit $neg $x $z $a_j $a_jm1]
    }
    dict create PP $pp NEG $neg
}

proc fbs::ref::Value {row} {
    set value 0
    foreach bit [lreverse [dict get $row PP]] {
        set value [expr {2 * $value + $bit}]
    }
    if {$value >= 256} {
        incr value -512
    }
    expr {$value + [dict get $row NEG]}
}

# Encoder and decoder bit

proc fbs::ref::encode {b2i1 b2i b2im1} {
    CheckBit b2i1 $b2i1
    CheckBit b2i $b2i
    CheckBit b2im1 $b2im1
    Encode $b2i1 $b2i $b2im1
}

proc fbs::ref::decode_bit {neg x z a_j a_jm1} {
    foreach name {neg x z a_j a_jm1} {
        CheckBit $name [set $name]
    }
    DecodeBit $neg $x $z $a_j $a_jm1
}

# Rows and product

# The PP list is in bit order, so element j is bit j of the row.
proc fbs::ref::row {a b i} {
    CheckOperands $a $b
    CheckInteger i $i 0 3
    Row $a $b $i
}

proc fbs::ref::row_value {a b i} {
    CheckOperands $a $b
    CheckInteger i $i 0 3
    Value [Row $a $b $i]
}

proc fbs::ref::product {a b} {
    CheckOperands $a $b
    set sum 0
    for {set i 0} {$i < 4} {incr i} {
        incr sum [expr {[Value [Row $a $b $i]] << (2 * $i)}]
    }
    return $sum
}

proc fbs::ref::check_product {a b} {
    expr {[product $a $b] == $a * $b}
}

# Truth table files

proc fbs::ref::parse_table {text {source table}} {
    variable columns
    set rows {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        if {!$header} {
            if {$fields ne $columns} {
                error "$source:$number: expected the header \"$columns\",\
                    got \"$line\""
            }
            set header 1
            continue
        }

        if {[llength $fields] != [llength $columns]} {
            error "$source:$number: expected [llength $columns] columns,\
                got [llength $fields] in \"$line\""
        }
        set row [dict create]
        foreach name $columns value $fields {
            if {$name eq "d_i"} {
                if {![regexp {^-?[0-2]$} $value]} {
                    error "$source:$number: d_i must be -2 to 2, got \"$value\""
                }
            } elseif {[catch {CheckBit $name $value} message]} {
                error "$source:$number: $message"
            }
            dict set row $name $value
        }
        lappend rows $row
    }

    if {!$header} {
        error "$source: no header line"
    }
    return $rows
}

proc fbs::ref::read_table {path} {
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    parse_table $text $path
}

package provide fbs::ref 1.0
