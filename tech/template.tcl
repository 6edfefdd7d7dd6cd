# Drawing template of fused_booth_slice cells, for Magic with the kit's tech file

namespace eval fbs {
    variable site 0.48
    variable height 3.78
    variable rail_half 0.22
    variable nwell_bottom 1.75
    variable nwell_top 4.17
    variable nwell_overhang 0.24
    variable m1_track 0.42

    # device rows
    variable ndiff_bottom 0.48
    variable ndiff_top_max 1.38
    variable pdiff_bottom 2.06
    variable pgate_top_max 3.30
    variable side_clear_p 0.65

    # rules used while drawing
    variable gate_length 0.13
    variable poly_endcap 0.18
    variable cont_in_diff 0.07
    variable m2_width 0.20
    variable m3_width 0.20

    variable controls {NEG 1 NEGB 2 X 3 XB 4 Z 5 ZB 6}

    # set while a layout is only being measured
    variable dry 0
}

proc fbs::um {value} {
    return [format %.3fum $value]
}

proc fbs::rect {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} return
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc fbs::erase_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# Data track k lies on the tech LEF's Metal2 grid, x = 0.48 k. Track 0 is the
# cell edge and is never used.
proc fbs::data_x {track} {
    variable site
    variable width
    if {$track < 1 || ([info exists width] && $site * $track > $width - $site + 1e-9)} {
        error "data track $track is on or beyond a cell edge"
    }
    return [expr {$site * $track}]
}

# Metal3 track k at y = 0.42 k; controls keep their own track in every cell.
proc fbs::track_y {track} {
    variable m1_track
    return [expr {$m1_track * $track}]
}

proc fbs::control_y {name} {
    variable controls
    if {![dict exists $controls $name]} {
        error "no control track for $name"
    }
    return [track_y [dict get $controls $name]]
}

# New cell of $sites sites: outline, NWell and both rails with their ports.
proc fbs::begin {name sites} {
    variable site
    variable height
    variable rail_half
    variable nwell_bottom
    variable nwell_top
    variable nwell_overhang
    variable width [expr {$sites * $site}]
    variable cell $name
    variable port_index 0

    drc off
    snap internal
    cellname rename (UNNAMED) $name
    box 0um 0um [um $width] [um $height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    rect nwell [expr {-$nwell_overhang}] $nwell_bottom \
        [expr {$width + $nwell_overhang}] $nwell_top
    rect metal1 0 [expr {-$rail_half}] $width $rail_half
    rect metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]

    # Substrate ties under VSS. The kit draws pSD under its VSS rail, and a
    # lone sg13g2_fill_1 piece (0.62 by 0.36 um) is under pSD.k unless it
    # merges with a neighbour's.
    rect psd 0 -0.15 $width 0.15
    for {set index 0} {$index < $sites} {incr index} {
        set x [expr {$site * ($index + 0.5)}]
        rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
    }
    return $width
}

proc fbs::port {name layer x1 y1 x2 y2 class use} {
    variable port_index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    magic::port make
    magic::port index [incr port_index]
    magic::port class $class
    magic::port use $use
}

# Ports in the order of the schematic's subcircuit line.
proc fbs::rail_ports {} {
    variable width
    variable height
    variable rail_half
    port VDD metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}] \
        bidirectional power
    port VSS metal1 0 [expr {-$rail_half}] $width $rail_half bidirectional ground
}

# Data pin: vertical Metal2 on data track $track.
proc fbs::data_pin {name track y1 y2 class} {
    variable m2_width
    set x [data_x $track]
    set half [expr {$m2_width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    port $name metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $class signal
}

# Control pin: horizontal Metal3 on the control's own track.
proc fbs::control_pin {name x1 x2 class} {
    variable m3_width
    variable width
    if {$x1 < 0.12 || $x2 > $width - 0.12} {
        error "$name pin ends within 0.12 um of the cell edge"
    }
    set y [control_y $name]
    set half [expr {$m3_width / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    port $name metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $class signal
}

# Wires: centre line and width
proc fbs::wire {layer x1 y1 x2 y2 {width 0}} {
    if {$width == 0} {
        set width [dict get {metal1 0.16 metal2 0.20 metal3 0.20 poly 0.13} $layer]
    }
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] \
        [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# Via1 or Via2 centred at (x, y). Each metal gets its 0.05 um end caps along
# its own direction: $lower for the metal below, $upper for the one above.
proc fbs::via {layer x y {lower y} {upper y}} {
    set h 0.10
    set cap 0.145
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    lassign [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $layer] below above
    foreach metal [list $below $above] along [list $lower $upper] {
        # Metal1 needs 0.01 um beside a Via1 (V1.c), so its pad is wider
        set side [expr {$metal eq "metal1" ? 0.11 : $h}]
        if {$along eq "y"} {
            rect $metal [expr {$x - $side}] [expr {$y - $cap}] [expr {$x + $side}] [expr {$y + $cap}]
        } else {
            rect $metal [expr {$x - $cap}] [expr {$y - $side}] [expr {$x + $cap}] [expr {$y + $side}]
        }
    }
}

# Poly contact centred at (x, y) with its poly pad and Metal1 pad.
# Poly contact centred at (x, y) with its 0.30 um poly pad. $metal is "pad"
# for a Metal1 pad of its own, or x or y for Metal1 that only covers the cut
# along that direction, where the caller's wire continues it.
proc fbs::poly_contact {x y {metal pad}} {
    set pad 0.15
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    if {$metal ne "pad"} {
        cut polycont $x $y $metal
        return
    }
    cut polycont $x $y

    # 0.32 by 0.29 um keeps the pad over M1.d's 0.09 um2
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
}

# Contact cut centred at (x, y), with Metal1 running 0.05 um past it along
# $along (x or y) and flush on the other sides; with no $along the caller
# draws the Metal1.
proc fbs::cut {layer x y {along ""}} {
    set c 0.08
    set e [expr {$c + 0.05}]
    rect $layer [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    switch -- $along {
        "" {}
        x { rect metal1 [expr {$x - $e}] [expr {$y - $c}] [expr {$x + $e}] [expr {$y + $c}] }
        y { rect metal1 [expr {$x - $c}] [expr {$y - $e}] [expr {$x + $c}] [expr {$y + $e}] }
        default { error "cut: along is \"$along\", not x or y" }
    }
}

# Hand-placed device rows: diffusion of width w on the NMOS row's bottom or
# hanging from the PMOS row's top, and a gate column from y1 to y2
proc fbs::ndiff {x1 x2 w} {
    variable ndiff_bottom
    rect ndiff $x1 $ndiff_bottom $x2 [expr {$ndiff_bottom + $w}]
}

proc fbs::pdiff {x1 x2 w} {
    variable pgate_top_max
    rect pdiff $x1 [expr {$pgate_top_max - $w}] $x2 $pgate_top_max
}

proc fbs::gate {x y1 y2} {
    variable gate_length
    rect poly $x $y1 [expr {$x + $gate_length}] $y2
}

# Column of diffusion contacts at x from y1 to y2 (contact edges), with its
# Metal1 strap capped at both ends. A short strap is grown upwards to M1.d's
# 0.09 um2. $kind is ndc or pdc.
proc fbs::diff_contacts {kind x y1 y2} {
    set c 0.08
    rect $kind [expr {$x - $c}] $y1 [expr {$x + $c}] $y2
    set bottom [expr {$y1 - 0.05}]
    set top [expr {$y2 + 0.05}]
    if {$top - $bottom < 0.58} {
        set top [expr {$bottom + 0.58}]
    }
    rect metal1 [expr {$x - $c}] $bottom [expr {$x + $c}] $top
}

proc fbs::finish {path} {
    variable cell
    select top cell
    gds write [file join $path $cell.gds]
    # Only the labelled pin shapes are PINs and the rest of each net is OBS,
    # so that a router never lands a via on a pad over one of the cell's own
    # vias, which Magic leaves out of the LEF.
    lef write [file join $path $cell.lef] -pinonly
}
