# Device rows on a shared column grid, with Metal2 and Metal3 routing

# A row cell is described by two slot lists of equal, odd length, one for the
# NMOS row and one for the PMOS row: source/drain slots at even positions and
# gate slots at odd positions. A source/drain slot holds a net, "=" (shared
# diffusion with no contact), "-" (no diffusion) or "L|R" (the left strip
# ends on net L and the right one starts on net R). A trailing "+" widens the
# slot so that Metal2 can run on both of its neighbours. A gate slot holds a
# net or "-". Widths are given per gate slot. VSS and VDD contacts are
# strapped to their rails; every other net is routed on its own Metal3 track,
# with a Metal2 riser from each contact column or poly contact.

namespace eval fbs::rows {
    variable gate $fbs::gate_length
    variable sd_between 0.38
    variable sd_wide 0.69
    variable sd_end 0.34
    variable sd_end_wide 0.495
    variable diff_space 0.21
    variable pc_y 1.70
    variable via_pad 0.145
}

proc fbs::rows::parse_sd {entry} {
    set wide [string match *+ $entry]
    set entry [string trimright $entry +]
    if {[string first | $entry] >= 0} {
        lassign [split $entry |] left right
        return [list break $left $right $wide]
    }
    switch -- $entry {
        = { return [list shared {} {} $wide] }
        - { return [list none {} {} $wide] }
        default { return [list net $entry $entry $wide] }
    }
}

# x of every slot's left edge, and of the right end after the last slot.
proc fbs::rows::place {nrow prow x0} {
    variable gate
    variable sd_between
    variable sd_wide
    variable sd_end
    variable diff_space
    if {[llength $nrow] != [llength $prow] || [llength $nrow] % 2 == 0} {
        error "slot lists must have the same odd length"
    }
    set x $x0
    set edges {}
    set last [expr {[llength $nrow] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        lappend edges $x
        if {$i % 2} {
            set x [expr {$x + $gate}]
            continue
        }
        set width 0.0
        foreach row [list $nrow $prow] {
            lassign [parse_sd [lindex $row $i]] kind left right wide
            set left_gate [expr {$i > 0 && [lindex $row [expr {$i - 1}]] ne "-"}]
            set right_gate [expr {$i < $last && [lindex $row [expr {$i + 1}]] ne "-"}]
            set end [expr {$wide ? $fbs::rows::sd_end_wide : $sd_end}]
            if {$kind eq "break"} {
                set need [expr {2 * $end + $diff_space}]
            } elseif {$left_gate && $right_gate} {
                set need [expr {$wide ? $sd_wide : $sd_between}]
            } elseif {$left_gate || $right_gate} {
                set need $end
            } else {
                set need 0.0
            }
            if {$need > $width} { set width $need }
        }
        # a strip ending in one row and another starting in the other row
        # keep their contacts 0.41 um apart for the Metal2 risers
        set ends {}
        set separate 0.0
        foreach row [list $nrow $prow] {
            if {$i > 0 && $i < $last} {
                lassign [parse_sd [lindex $row $i]] kind left_net - wide
                set end [expr {$wide ? $fbs::rows::sd_end_wide : $sd_end}]
                set separate [expr {max($separate, 2 * ($end - 0.15) + 0.42)}]
                set lg [expr {[lindex $row [expr {$i - 1}]] ne "-"}]
                set rg [expr {[lindex $row [expr {$i + 1}]] ne "-"}]
                if {$kind eq "net" && $lg != $rg} { lappend ends [list $lg $left_net] }
            }
        }
        if {[llength $ends] == 2 && [lindex $ends 0 0] != [lindex $ends 1 0] &&
            [lindex $ends 0 1] ne [lindex $ends 1 1] && $width < $separate} {
            set width $separate
        }

        # poly contacts of gates on both sides need 0.48 um between them, and
        # a widened slot keeps its contacts 0.41 um from both gates
        if {$i > 0 && $i < $last &&
            ([lindex $nrow [expr {$i - 1}]] ne "-" || [lindex $prow [expr {$i - 1}]] ne "-") &&
            ([lindex $nrow [expr {$i + 1}]] ne "-" || [lindex $prow [expr {$i + 1}]] ne "-")} {
            set any_wide [expr {[string match *+ [lindex $nrow $i]] || [string match *+ [lindex $prow $i]]}]
            set width [expr {max($width, $any_wide ? $sd_wide : $sd_between)}]
        }
        if {$width == 0.0} { set width $sd_between }
        set x [expr {$x + $width}]
    }
    lappend edges $x
    return $edges
}

# Draws both rows. Returns the slot edges and the access points
# {net kind x ylo yhi slot}: kind strap is a contact column, kind gate a poly
# contact.
proc fbs::rows::draw {nrow prow nwidths pwidths x0} {
    variable gate
    variable pc_y
    set edges [place $nrow $prow $x0]
    set points {}
    set last [expr {[llength $nrow] - 1}]
    foreach row [list $nrow $prow] widths [list $nwidths $pwidths] side {n p} {
        set bottom [expr {$side eq "n" ? $fbs::ndiff_bottom : $fbs::pdiff_bottom}]
        set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
        set contact [expr {$side eq "n" ? "ndc" : "pdc"}]

        # Diffusion is drawn slot by slot. Under each gate it has the gate's
        # width; a source/drain slot between gates of different widths is
        # drawn at the smaller width and widened 0.08 um clear of the narrower
        # gate's poly (Gat.d), and its contacts stay within the smaller width.
        for {set i 0} {$i <= $last} {incr i} {
            set left [lindex $edges $i]
            set right [lindex $edges [expr {$i + 1}]]
            if {$i % 2} {
                if {[lindex $row $i] eq "-"} continue
                set wg [lindex $widths [expr {$i / 2}]]
                if {$wg eq "" || $wg eq "-"} {
                    error "$side row: gate slot $i has no width"
                }
                set top_max [expr {$side eq "n" ? $fbs::ndiff_top_max : $fbs::pgate_top_max}]
                if {$bottom + $wg > $top_max + 1e-9} {
                    error "$side row: a gate of $wg um at slot $i reaches above y = $top_max um"
                }
                fbs::rect $diff $left $bottom $right [expr {$bottom + $wg}]
                continue
            }
            lassign [parse_sd [lindex $row $i]] kind lnet rnet wide
            set end_offset [expr {$wide ? $fbs::rows::sd_end_wide : $fbs::rows::sd_end}]
            set left_gate [expr {$i > 0 && [lindex $row [expr {$i - 1}]] ne "-"}]
            set right_gate [expr {$i < $last && [lindex $row [expr {$i + 1}]] ne "-"}]
            set wl [expr {$left_gate ? [lindex $widths [expr {($i - 1) / 2}]] : 0}]
            set wr [expr {$right_gate ? [lindex $widths [expr {($i + 1) / 2}]] : 0}]
            if {($left_gate || $right_gate) && $kind in {shared none} && !($left_gate && $right_gate)} {
                error "$side row: strip end at slot $i has no net"
            }
            if {$left_gate && $right_gate && $kind eq "none"} {
                error "$side row: slot $i between two gates has no diffusion"
            }

            if {$left_gate && $right_gate && $kind ne "break"} {
                # shared source/drain between two gates
                set narrow [expr {min($wl, $wr)}]
                fbs::rect $diff $left $bottom $right [expr {$bottom + $narrow}]
                if {$wl > $wr + 1e-9} {
                    fbs::rect $diff $left $bottom [expr {$right - 0.08}] [expr {$bottom + $wl}]
                } elseif {$wr > $wl + 1e-9} {
                    fbs::rect $diff [expr {$left + 0.08}] $bottom $right [expr {$bottom + $wr}]
                }
                if {$kind eq "net"} {
                    set cx [expr {($left + $right) / 2.0}]
                    lappend points {*}[contact_column $side $contact $lnet $cx $bottom $narrow $i]
                }
                continue
            }
            if {$left_gate} {
                set cx [expr {$left + $end_offset - 0.15}]
                fbs::rect $diff $left $bottom [expr {$left + $end_offset}] [expr {$bottom + $wl}]
                lappend points {*}[contact_column $side $contact $lnet $cx $bottom $wl $i]
            }
            if {$right_gate} {
                set start_net [expr {$kind eq "break" ? $rnet : $lnet}]
                set cx [expr {$right - $end_offset + 0.15}]
                fbs::rect $diff [expr {$right - $end_offset}] $bottom $right [expr {$bottom + $wr}]
                lappend points {*}[contact_column $side $contact $start_net $cx $bottom $wr $i]
            }
        }
    }

    # gates: poly from each device to its poly contact in the channel
    for {set i 1} {$i < $last} {incr i 2} {
        set nnet [lindex $nrow $i]
        set pnet [lindex $prow $i]
        if {$nnet eq "-" && $pnet eq "-"} continue
        if {$nnet ne "-" && $pnet ne "-" && $nnet ne $pnet} {
            error "gate slot $i: NMOS gate $nnet and PMOS gate $pnet share a column"
        }
        set net [expr {$nnet ne "-" ? $nnet : $pnet}]
        set gx [lindex $edges $i]
        set y1 $pc_y
        set y2 $pc_y
        if {$nnet ne "-"} {
            set y1 [expr {$fbs::ndiff_bottom - $fbs::poly_endcap}]
            set y2 [expr {max($y2, $fbs::ndiff_bottom + [lindex $nwidths [expr {$i / 2}]] + $fbs::poly_endcap)}]
        }
        if {$pnet ne "-"} {
            set top [expr {$fbs::pdiff_bottom + [lindex $pwidths [expr {$i / 2}]] + $fbs::poly_endcap}]
            set y1 [expr {min($y1, $fbs::pdiff_bottom - $fbs::poly_endcap)}]
            set y2 [expr {max($y2, $top)}]
        }
        fbs::rect poly $gx $y1 [expr {$gx + $gate}] $y2
        set cx [expr {$gx + $gate / 2.0}]
        fbs::poly_contact $cx $pc_y
        lappend points [list $net gate $cx $pc_y $pc_y $i]
    }
    return [list $edges $points]
}

# One contact column; supply nets are strapped to their rail here.
proc fbs::rows::contact_column {side contact net cx bottom w slot} {
    set y1 [expr {$bottom + $fbs::cont_in_diff}]
    set y2 [expr {$bottom + $w - $fbs::cont_in_diff}]
    fbs::diff_contacts $contact $cx $y1 $y2
    if {$net eq "VSS"} {
        fbs::rect metal1 [expr {$cx - 0.08}] 0 [expr {$cx + 0.08}] [expr {$y2 + 0.05}]
        return {}
    }
    if {$net eq "VDD"} {
        fbs::rect metal1 [expr {$cx - 0.08}] [expr {$y1 - 0.05}] [expr {$cx + 0.08}] $fbs::height
        return {}
    }
    return [list [list $net strap $cx $y1 $y2 $slot]]
}

# Metal3 track of every net, after the nets in $fixed (net -> track). Tracks
# are 1 to 8 at y = 0.42 k. Nets are taken in order of their left ends, and a
# depth-first search undoes a choice that leaves a later net without a track.
#
# Risers in one column must clear each other here; risers in neighbouring
# columns are settled afterwards by widening the slot between them.
proc fbs::rows::assign_tracks {spans fixed {points {}}} {
    variable track_gap 0.22
    variable column_points {}
    variable net_columns {}
    foreach point $points {
        lassign $point net kind x
        set key [format %.3f $x]
        dict lappend column_points $key $point
        dict lappend net_columns $net $key
    }
    set busy {}
    dict for {net track} $fixed {
        lassign [dict get $spans $net] x1 x2
        dict lappend busy $track [list $x1 $x2]
    }
    set order {}
    dict for {net span} $spans {
        if {![dict exists $fixed $net]} { lappend order [list $net {*}$span] }
    }
    set order [lsort -real -index 1 $order]
    variable search_steps 0
    variable deepest {}
    variable deepest_size 0
    set result [Search $order $busy $fixed]
    if {$result eq ""} {
        error "no Metal3 track assignment for [llength $order] nets; the search got as far as $deepest"
    }
    return [dict merge $fixed $result]
}

proc fbs::rows::Free {busy track x1 x2} {
    variable track_gap
    if {![dict exists $busy $track]} { return 1 }
    foreach used [dict get $busy $track] {
        lassign $used u1 u2
        if {$x1 < $u2 + $track_gap && $u1 < $x2 + $track_gap} { return 0 }
    }
    return 1
}

# Metal2 riser of a point when its net sits on track $track.
proc fbs::rows::riser {point track} {
    set ty [fbs::track_y $track]
    set vy [via_y $point $ty]
    lassign [lindex [m2_shapes [lindex $point 2] $vy $ty] 0] - lo - hi
    return [list $lo $hi]
}

# No two nets' risers in one column may come within 0.21 um.
proc fbs::rows::ColumnsClear {net track assigned} {
    variable column_points
    variable net_columns
    if {![dict exists $net_columns $net]} { return 1 }
    foreach key [lsort -unique [dict get $net_columns $net]] {
        set list [dict get $column_points $key]
        if {[llength $list] < 2} continue
        set mine {}
        foreach point $list {
            if {[lindex $point 0] eq $net} { lappend mine [riser $point $track] }
        }
        if {![llength $mine]} continue
        foreach point $list {
            set other [lindex $point 0]
            if {$other eq $net || ![dict exists $assigned $other]} continue
            lassign [riser $point [dict get $assigned $other]] b1 b2
            foreach range $mine {
                lassign $range a1 a2
                if {$a1 < $b2 + 0.21 && $b1 < $a2 + 0.21} { return 0 }
            }
        }
    }
    return 1
}

proc fbs::rows::Search {order busy assigned} {
    variable search_steps
    if {![llength $order]} { return [dict create] }
    if {[incr search_steps] > 200000} {
        variable deepest
        error "Metal3 track search gave up after 200000 steps; it got as far as $deepest"
    }
    lassign [lindex $order 0] net x1 x2
    variable deepest
    variable deepest_size
    if {[dict size $assigned] >= $deepest_size} {
        set deepest_size [dict size $assigned]
        set why {}
        foreach track {1 2 3 4 5 6 7 8} {
            lappend why $track:[Free $busy $track $x1 $x2][ColumnsClear $net $track $assigned]
        }
        set deepest [concat $assigned [list ($net $why)]]
    }
    # best fit first: the track whose next use starts soonest after this net
    set candidates {}
    foreach track {1 2 3 4 5 6 7 8} {
        if {![Free $busy $track $x1 $x2]} continue
        set next 1e9
        if {[dict exists $busy $track]} {
            foreach used [dict get $busy $track] {
                set u1 [lindex $used 0]
                if {$u1 >= $x2 && $u1 < $next} { set next $u1 }
            }
        }
        lappend candidates [list $track $next]
    }
    foreach candidate [lsort -real -index 1 $candidates] {
        set track [lindex $candidate 0]
        if {![ColumnsClear $net $track $assigned]} continue
        set trial $busy
        dict lappend trial $track [list $x1 $x2]
        set rest [Search [lrange $order 1 end] $trial [dict merge $assigned [dict create $net $track]]]
        if {$rest ne "" || [llength $order] == 1} {
            return [dict merge [dict create $net $track] $rest]
        }
    }
    return {}
}

# Where the via1 of an access point goes, kept clear of the rails and of the
# poly contacts in the channel.
proc fbs::rows::via_y {point track_y} {
    lassign $point net kind x ylo yhi
    if {$kind eq "gate"} {
        return $ylo
    }
    if {$yhi < $fbs::rows::pc_y} {
        set low [expr {max($ylo, 0.545)}]
        set high [expr {min($yhi, 1.22)}]
    } else {
        set low [expr {max($ylo, 2.175)}]
        set high [expr {min($yhi, 3.235)}]
    }
    if {$low > $high} {
        error "$net: contact column at x = $x is too short for a via"
    }
    return [expr {min(max($track_y, $low), $high)}]
}

# Metal2 rectangles of an access point: via1 pad, riser and via2 pad.
proc fbs::rows::m2_shapes {x y_via y_track} {
    set h 0.10
    set cap $fbs::rows::via_pad
    set lo [expr {min($y_via, $y_track) - $cap}]
    set hi [expr {max($y_via, $y_track) + $cap}]

    # M2.d wants 0.144 um2, so a short riser is stretched to 0.72 um
    if {$hi - $lo < 0.72} {
        set grow [expr {(0.72 - ($hi - $lo)) / 2.0}]
        set lo [expr {$lo - $grow}]
        set hi [expr {$hi + $grow}]
    }
    return [list [list [expr {$x - $h}] $lo [expr {$x + $h}] $hi]]
}

proc fbs::rows::overlap {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 + $space - 1e-9 && $bx1 < $ax2 + $space - 1e-9 &&
                  $ay1 < $by2 + $space - 1e-9 && $by1 < $ay2 + $space - 1e-9}]
}

# Routes every access point to its net's track. $pins holds the data pins as
# {net x}; they are Metal2 already, so they only take a via2.
proc fbs::rows::route {points pins tracks width outputs} {
    set m2 {}
    set spans {}
    foreach point $points {
        lassign $point net kind x
        set ty [fbs::track_y [dict get $tracks $net]]
        set vy [via_y $point $ty]
        fbs::via via1 $x $vy [expr {$kind eq "gate" ? "x" : "y"}] y
        fbs::via via2 $x $ty y x
        foreach shape [m2_shapes $x $vy $ty] {
            fbs::rect metal2 {*}$shape
            lappend m2 [list $net $shape [lindex $point 5]]
        }
        dict lappend spans $net $x
    }
    foreach pin $pins {
        lassign $pin net x
        set ty [fbs::track_y [dict get $tracks $net]]
        fbs::via via2 $x $ty y x
        dict lappend spans $net $x
        lappend m2 [list $net [list [expr {$x - 0.10}] 0.40 [expr {$x + 0.10}] 3.38] -10]
    }

    # Metal2 spacing between nets
    variable crowded {}
    set problems {}
    for {set i 0} {$i < [llength $m2]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $m2]} {incr j} {
            lassign [lindex $m2 $i] net_a shape_a slot_a
            lassign [lindex $m2 $j] net_b shape_b slot_b
            if {$net_a ne $net_b && [overlap $shape_a $shape_b 0.21]} {
                if {abs($slot_a - $slot_b) == 1} {
                    lappend crowded [expr {$slot_a % 2 ? $slot_b : $slot_a}]
                } else {
                    lappend problems "Metal2 of $net_a (slot $slot_a) and $net_b (slot $slot_b) too close: $shape_a, $shape_b"
                }
            }
        }
    }
    set crowded [lsort -unique -integer $crowded]
    if {[llength $problems]} {
        error [join [lsort -unique $problems] \n]
    }

    # Metal3 tracks
    dict for {net xs} $spans {
        set ty [fbs::track_y [dict get $tracks $net]]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $outputs} {
            set x2 [expr {$width - 0.12}]
            fbs::rect metal3 [expr {$x1 - 0.145}] [expr {$ty - 0.10}] $x2 [expr {$ty + 0.10}]
        } elseif {$x2 > $x1} {
            fbs::wire metal3 $x1 $ty $x2 $ty
        }
    }
    return $spans
}

# Span of every routed net, from its access points and pins.
proc fbs::rows::spans {points pins} {
    set xs {}
    foreach point $points {
        dict lappend xs [lindex $point 0] [lindex $point 2]
    }
    foreach pin $pins {
        dict lappend xs [lindex $pin 0] [lindex $pin 1]
    }
    set spans {}
    dict for {net list} $xs {
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$list] - 0.145}] \
            [expr {[tcl::mathfunc::max {*}$list] + 0.145}]]
    }
    return $spans
}

# Joins groups (NMOS slots, PMOS slots, NMOS widths, PMOS widths; each list
# begins and ends on a source/drain slot) into one pair of rows. A group is
# mirrored where that lets it share more end contacts with the group before
# it, and the diffusion is broken between groups unless both sides carry the
# same net.
proc fbs::rows::JoinScore {left_group right_group} {
    set score 0
    foreach row_index {0 1} {
        set left [lindex $left_group $row_index end]
        set right [lindex $right_group $row_index 0]
        if {$left eq $right && $left ne "-"} {
            incr score 2
        } elseif {$left eq "-" || $right eq "-"} {
            incr score 1
        }
    }
    return $score
}

proc fbs::rows::join_groups {groups} {
    # orientation of every group by dynamic programming over the sequence
    set options {}
    foreach group $groups {
        lappend options [list $group [lmap list $group {lreverse $list}]]
    }
    set best [list 0 0]
    set back {}
    for {set g 1} {$g < [llength $groups]} {incr g} {
        set scores {}
        set choices {}
        foreach mirror {0 1} {
            set right [lindex $options $g $mirror]
            set top -1
            set from 0
            foreach previous {0 1} {
                set left [lindex $options [expr {$g - 1}] $previous]
                set total [expr {[lindex $best $previous] + [JoinScore $left $right]}]
                if {$total > $top} {
                    set top $total
                    set from $previous
                }
            }
            lappend scores $top
            lappend choices $from
        }
        set best $scores
        lappend back $choices
    }
    set mirror [expr {[lindex $best 1] > [lindex $best 0] ? 1 : 0}]
    set chosen [list $mirror]
    for {set g [expr {[llength $groups] - 1}]} {$g > 0} {incr g -1} {
        set mirror [lindex $back [expr {$g - 1}] $mirror]
        set chosen [linsert $chosen 0 $mirror]
    }

    set rows {}
    foreach group_options $options mirror $chosen {
        set group [lindex $group_options $mirror]
        if {![llength $rows]} {
            set rows $group
            continue
        }
        set joined {}
        foreach row_index {0 1} {
            set row [lindex $rows $row_index]
            set add [lindex $group $row_index]
            set left [lindex $row end]
            set right [lindex $add 0]
            if {$left eq "-" && $right eq "-"} {
                set joint -
            } elseif {$left eq "-"} {
                set joint $right
            } elseif {$right eq "-"} {
                set joint $left
            } elseif {$left eq $right} {
                set joint $left
            } else {
                set joint "$left|$right"
            }
            lappend joined [concat [lrange $row 0 end-1] [list $joint] [lrange $add 1 end]]
        }
        foreach width_index {2 3} {
            lappend joined [concat [lindex $rows $width_index] [lindex $group $width_index]]
        }
        set rows $joined
    }
    return $rows
}

# Gate groups: NMOS slots, PMOS slots, NMOS widths, PMOS widths

proc fbs::rows::inverter {in out wn wp} {
    return [list [list VSS $in $out] [list VDD $in $out] [list $wn] [list $wp]]
}

# Two-finger inverter; the widths are totals
proc fbs::rows::driver {in out wn wp} {
    set fn [expr {$wn / 2.0}]
    set fp [expr {$wp / 2.0}]
    return [list [list VSS $in $out $in VSS] [list VDD $in $out $in VDD] \
        [list $fn $fn] [list $fp $fp]]
}

proc fbs::rows::nor2 {a b out wn wp} {
    return [list [list $out $a VSS $b $out] [list VDD $a = $b $out] \
        [list $wn $wn] [list $wp $wp]]
}

proc fbs::rows::nand2 {a b out wn wp} {
    return [list [list VSS $a = $b $out] [list $out $a VDD $b $out] \
        [list $wn $wn] [list $wp $wp]]
}

# Transmission gate from $in to $out, its NMOS gate on $gn and PMOS gate on $gp
proc fbs::rows::tgate {in out gn gp wn wp} {
    return [list [list $out $gn $in - -] [list - - $in $gp $out] \
        [list $wn -] [list - $wp]]
}

# 4-transistor XOR: PMOS pass devices, NMOS series pull-down. The series
# pair is set one column over, so that the output is the only net that has a
# contact in both rows of one column.
proc fbs::rows::xor4 {a b out wn wp} {
    return [list [list - - $out $a = $b VSS] [list $a $b $out $a $b - -] \
        [list - $wn $wn] [list $wp $wp -]]
}

# 4-transistor XNOR: NMOS pass devices, PMOS series pull-up
proc fbs::rows::xnor4 {a b out wn wp} {
    return [list [list $a $b $out $a $b - -] [list - - $out $a = $b VDD] \
        [list $wn $wn -] [list - $wp $wp]]
}

# An NMOS pulling n_drain low under n_gate beside a PMOS pulling p_drain high
# under p_gate (a tie pair, or a cross-coupled restore pair)
proc fbs::rows::pull_pair {n_drain n_gate p_drain p_gate wn wp} {
    return [list [list $n_drain $n_gate VSS - -] [list - - VDD $p_gate $p_drain] \
        [list $wn -] [list - $wp]]
}

# Routes the rows once at cell width $width; returns the access points.
proc fbs::rows::Layout {rows pins outputs x0 width} {
    lassign $rows nrow prow nwidths pwidths
    lassign [draw $nrow $prow $nwidths $pwidths $x0] edges points
    set spans [spans $points $pins]
    set fixed {}
    foreach out $outputs {
        dict set fixed $out [dict get $fbs::controls $out]
        lassign [dict get $spans $out] x1 x2
        dict set spans $out [list $x1 $width]
    }
    route $points $pins [assign_tracks $spans $fixed $points] $width $outputs
    return $points
}

proc fbs::rows::MarkWide {row slots} {
    foreach slot $slots {
        set entry [lindex $row $slot]
        if {![string match *+ $entry]} { lset row $slot $entry+ }
    }
    return $row
}

# Draws a whole row cell from its gate groups. $pins holds the data pins as
# {net track} and $outputs the control outputs, each in the schematic's port
# order; the devices start at x0. Crowded slots are widened in dry runs until
# the Metal2 risers fit. Returns the access points.
proc fbs::rows::build {cell groups pins outputs x0} {
    set rows [join_groups $groups]
    set pin_x [lmap pin $pins {list [lindex $pin 0] [fbs::data_x [lindex $pin 1]]}]

    set fbs::dry 1
    for {set pass 0} {1} {incr pass} {
        set edges [place [lindex $rows 0] [lindex $rows 1] $x0]
        set sites [expr {int(ceil(([lindex $edges end] + $fbs::side_clear_p) / $fbs::site - 1e-9))}]
        Layout $rows $pin_x $outputs $x0 [expr {$sites * $fbs::site}]
        variable crowded
        if {![llength $crowded]} break
        if {$pass == 20} {
            set fbs::dry 0
            error "$cell: Metal2 still crowded at slots $crowded"
        }
        lset rows 0 [MarkWide [lindex $rows 0] $crowded]
        lset rows 1 [MarkWide [lindex $rows 1] $crowded]
    }
    set fbs::dry 0

    set width [fbs::begin $cell $sites]
    set points [Layout $rows $pin_x $outputs $x0 $width]
    foreach pin $pins {
        fbs::data_pin [lindex $pin 0] [lindex $pin 1] 0.40 3.38 input
    }
    foreach out $outputs {
        set xs [lmap point $points {
            if {[lindex $point 0] ne $out} continue
            lindex $point 2
        }]
        fbs::control_pin $out [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] \
            [expr {$width - 0.12}] output
    }
    fbs::rail_ports
    puts "$cell: $sites sites"
    return $points
}
