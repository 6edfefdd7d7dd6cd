# boothenc: radix-4 Booth encoder, one row's NEG, NEGB, X, XB, Z and ZB

set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech rows.tcl]

# device widths in um, NMOS and PMOS; drivers are two fingers of half each
array set w {
    tie_n 0.30 tie_p 0.30
    tg_n 0.40 tg_p 0.60 inv1_n 0.40 inv1_p 0.60
    xor_x_n 0.90 xnor_x_n 0.80 xor_y_n 0.90 xnor_y_n 0.90
    xor_p 1.20 xnor_p 1.20
    restore_n 0.90 restore_p 1.00
    a1_n 0.50 a1_p 0.90 a2_n 0.70 a2_p 0.50
    a3_n 0.40 a3_p 0.60 a4_n 0.40 a4_p 0.60
    nor_n 0.60 nor_p 1.20 nand_n 0.90 nand_p 0.60
    drive_n 1.80 drive_p 2.40
    drive_z_p 1.80 drive_zb_n 1.20
}

# Each group: NMOS slots, PMOS slots, NMOS widths, PMOS widths.
proc inverter {in out wn wp} {
    return [list [list VSS $in $out] [list VDD $in $out] [list $wn] [list $wp]]
}

proc driver {in out wn wp} {
    set fn [expr {$wn / 2.0}]
    set fp [expr {$wp / 2.0}]
    return [list [list VSS $in $out $in VSS] [list VDD $in $out $in VDD] \
        [list $fn $fn] [list $fp $fp]]
}

# 4-transistor XOR: PMOS pass devices, NMOS series pull-down. The series
# pair is set one column over, so that the output is the only net that has a
# contact in both rows of one column.
proc xor4 {a b out wn wp} {
    return [list [list - - $out $a = $b VSS] [list $a $b $out $a $b - -] \
        [list - $wn $wn] [list $wp $wp -]]
}

# 4-transistor XNOR: NMOS pass devices, PMOS series pull-up
proc xnor4 {a b out wn wp} {
    return [list [list $a $b $out $a $b - -] [list - - $out $a = $b VDD] \
        [list $wn $wn -] [list - $wp $wp]]
}

# NMOS with gate g pulling n low; PMOS with gate g pulling p high
proc restore {n_drain n_gate p_drain p_gate wn wp} {
    return [list [list $n_drain $n_gate VSS - -] [list - - VDD $p_gate $p_drain] \
        [list $wn -] [list - $wp]]
}

set groups [list \
    [restore lo hi hi lo $w(tie_n) $w(tie_p)] \
    [list {n1 hi B2I1 - -} {- - B2I1 lo n1} [list $w(tg_n) -] [list - $w(tg_p)]] \
    [inverter B2I1 n1n $w(inv1_n) $w(inv1_p)] \
    [xor4 B2I B2IM1 x1 $w(xor_x_n) $w(xor_p)] \
    [xnor4 B2I B2IM1 x1n $w(xnor_x_n) $w(xnor_p)] \
    [restore x1 x1n x1n x1 $w(restore_n) $w(restore_p)] \
    [xor4 B2I1 B2I y1 $w(xor_y_n) $w(xor_p)] \
    [xnor4 B2I1 B2I y1n $w(xnor_y_n) $w(xnor_p)] \
    [restore y1 y1n y1n y1 $w(restore_n) $w(restore_p)] \
    [list {zb2 x1 VSS y1 zb2} {VDD x1 = y1 zb2} [list $w(nor_n) $w(nor_n)] [list $w(nor_p) $w(nor_p)]] \
    [list {VSS x1n = y1n z2} {z2 x1n VDD y1n z2} [list $w(nand_n) $w(nand_n)] [list $w(nand_p) $w(nand_p)]] \
    [inverter x1 xb2 $w(a1_n) $w(a1_p)] \
    [inverter x1n x2 $w(a2_n) $w(a2_p)] \
    [inverter n1 nb2 $w(a3_n) $w(a3_p)] \
    [inverter n1n n2 $w(a4_n) $w(a4_p)] \
    [driver z2 ZB $w(drive_zb_n) $w(drive_p)] \
    [driver zb2 Z $w(drive_n) $w(drive_z_p)] \
    [driver x2 XB $w(drive_n) $w(drive_p)] \
    [driver xb2 X $w(drive_n) $w(drive_p)] \
    [driver n2 NEGB $w(drive_n) $w(drive_p)] \
    [driver nb2 NEG $w(drive_n) $w(drive_p)] \
]
lassign [fbs::rows::join_groups $groups] nrow prow nwidths pwidths

# B inputs on data tracks 1 to 3, devices after them
set pins [list [list B2IM1 [fbs::data_x 1]] [list B2I [fbs::data_x 2]] [list B2I1 [fbs::data_x 3]]]
set outputs {NEG NEGB X XB Z ZB}
set x0 1.74

proc mark_wide {row slots} {
    foreach slot $slots {
        set entry [lindex $row $slot]
        if {![string match *+ $entry]} { lset row $slot $entry+ }
    }
    return $row
}

# Routes the rows once; returns the source/drain slots whose Metal2 crowds a
# neighbour.
proc layout {nrow prow nwidths pwidths width} {
    global x0 pins outputs tracks points
    lassign [fbs::rows::draw $nrow $prow $nwidths $pwidths $x0] edges points
    set spans [fbs::rows::spans $points $pins]
    set fixed {}
    foreach out $outputs {
        dict set fixed $out [dict get $fbs::controls $out]
        lassign [dict get $spans $out] x1 x2
        dict set spans $out [list $x1 $width]
    }
    set tracks [fbs::rows::assign_tracks $spans $fixed {} $points]
    fbs::rows::route $points $pins $tracks $width $outputs
    return $fbs::rows::crowded
}

# widen crowded slots until the Metal2 risers fit
set fbs::dry 1
for {set pass 0} {1} {incr pass} {
    set edges [fbs::rows::place $nrow $prow $x0]
    set sites [expr {int(ceil(([lindex $edges end] + $fbs::side_clear_p) / $fbs::site - 1e-9))}]
    set crowded [layout $nrow $prow $nwidths $pwidths [expr {$sites * $fbs::site}]]
    if {![llength $crowded]} break
    if {$pass == 20} {
        error "Metal2 still crowded at slots $crowded"
    }
    set nrow [mark_wide $nrow $crowded]
    set prow [mark_wide $prow $crowded]
}
set fbs::dry 0

set width [fbs::begin boothenc $sites]
layout $nrow $prow $nwidths $pwidths $width

# ports in the schematic's order
foreach pin [list [lindex $pins 2] [lindex $pins 1] [lindex $pins 0]] {
    lassign $pin net x
    fbs::data_pin $net [expr {int($x / $fbs::site + 0.5)}] 0.40 3.38 input
}
foreach out $outputs {
    set x1 [expr {[tcl::mathfunc::min {*}[lmap p $points {expr {[lindex $p 0] eq $out ? [lindex $p 2] : 1e9}}]] - 0.145}]
    fbs::control_pin $out $x1 [expr {$width - 0.12}] output
}
fbs::rail_ports
puts "boothenc: $sites sites"
fbs::finish $out_dir
quit -noprompt
