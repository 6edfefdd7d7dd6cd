# ppdec_tg: radix-4 Booth decoder bit, 12 sites

source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval ppdec {
    variable gate 0.13
    variable n_bottom $fbs::ndiff_bottom
    variable p_top $fbs::pgate_top_max
    variable n_cap [expr {$fbs::ndiff_bottom - $fbs::poly_endcap}]
    variable p_cap [expr {$fbs::pgate_top_max + $fbs::poly_endcap}]
}

# Diffusion of width w starting at the NMOS row bottom or hanging from the
# PMOS row top.
proc ppdec::ndiff {x1 x2 w} {
    variable n_bottom
    fbs::rect ndiff $x1 $n_bottom $x2 [expr {$n_bottom + $w}]
}

proc ppdec::pdiff {x1 x2 w} {
    variable p_top
    fbs::rect pdiff $x1 [expr {$p_top - $w}] $x2 $p_top
}

# Gate column from y1 to y2.
proc ppdec::gate {x y1 y2} {
    variable gate
    fbs::rect poly $x $y1 [expr {$x + $gate}] $y2
}

# Contact cut centred at (x, y) with Metal1 running 0.05 um past it along
# $along, the other two sides flush; with no $along the Metal1 is drawn by
# the caller.
proc ppdec::cut {layer x y {along ""}} {
    set c 0.08
    set e [expr {$c + 0.05}]
    fbs::rect $layer [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    if {$along eq ""} return
    if {$along eq "x"} {
        fbs::rect metal1 [expr {$x - $e}] [expr {$y - $c}] [expr {$x + $e}] [expr {$y + $c}]
    } else {
        fbs::rect metal1 [expr {$x - $c}] [expr {$y - $e}] [expr {$x + $c}] [expr {$y + $e}]
    }
}

# Poly contact with its 0.30 um pad, the pad's lower left corner at (px, py).
proc ppdec::poly_contact {px py {along ""}} {
    fbs::rect poly $px $py [expr {$px + 0.30}] [expr {$py + 0.30}]
    cut polycont [expr {$px + 0.15}] [expr {$py + 0.15}] $along
}

set width [fbs::begin ppdec_tg 12]
set top $fbs::height

# Gates, left to right:
#   c1 z (ZB), c2 t3n Z / t3p ZB, c3 t2n XB / t2p X, break for A and AM,
#   c4 t1n X / t1p XB, c5 tan NEG / tap NEGB, c6 tbn NEGB / tbp NEG,
#   c7 i1 (m), c8 i2 (q)
set c1 0.54
set c2 1.05
set c3 1.36
set c4 2.50
set c5 3.01
set c6 3.63
set c7 4.11
set c8 4.62

# NMOS row
ppdec::ndiff 0.20 0.75 0.60
ppdec::ndiff 0.75 1.90 0.90
ppdec::ndiff 2.11 5.26 0.50
ppdec::ndiff 2.11 2.93 0.70
ppdec::ndiff 3.84 5.26 0.60
ppdec::ndiff 4.39 5.26 0.80

# PMOS row
ppdec::pdiff 0.71 1.90 1.00
ppdec::pdiff 2.11 5.09 0.74
ppdec::pdiff 2.11 2.93 1.00
ppdec::pdiff 3.84 5.09 0.90

# ZB: z's gate turns over to t3p's gate above the Z contact
ppdec::gate $c1 $ppdec::n_cap 2.23
fbs::rect poly 0.25 2.10 1.18 2.23
ppdec::gate $c2 2.10 $ppdec::p_cap
ppdec::poly_contact 0.25 1.93 y

# Z
ppdec::gate $c2 $ppdec::n_cap 1.75
ppdec::poly_contact 0.87 1.45 y

# XB on t2n, X on t2p
ppdec::gate $c3 $ppdec::n_cap 1.75
ppdec::poly_contact 1.36 1.45 y
ppdec::gate $c3 1.93 $ppdec::p_cap
ppdec::poly_contact 1.36 1.93 y

# X crosses the break in poly down to t1n
fbs::rect poly 1.66 2.10 2.13 2.23
fbs::rect poly 2.00 1.62 2.13 2.23
fbs::rect poly 2.00 1.62 [expr {$c4 + 0.13}] 1.75
ppdec::gate $c4 $ppdec::n_cap 1.75

# XB on t1p
ppdec::gate $c4 1.93 $ppdec::p_cap
ppdec::poly_contact 2.33 1.93

# NEG on tan
ppdec::gate $c5 $ppdec::n_cap 1.85
ppdec::poly_contact 2.84 1.55 x

# NEGB on tbn, turning over to tap's gate
ppdec::gate $c6 $ppdec::n_cap 1.85
ppdec::poly_contact 3.63 1.55 x
fbs::rect poly 3.32 1.62 [expr {$c6 + 0.13}] 1.75
fbs::rect poly 3.32 1.62 3.45 2.38
fbs::rect poly $c5 2.20 3.45 2.38
ppdec::gate $c5 2.20 $ppdec::p_cap

# NEG on tbp
ppdec::gate $c6 2.03 $ppdec::p_cap
ppdec::poly_contact 3.63 2.03 x

# i1 and i2. The two halves of q meet only through i2's gate, contacted
# from each row.
ppdec::gate $c7 $ppdec::n_cap $ppdec::p_cap
ppdec::poly_contact 4.11 1.35 y
ppdec::gate $c8 $ppdec::n_cap $ppdec::p_cap
ppdec::poly_contact 4.62 1.35 y
ppdec::poly_contact 4.62 2.03 y

# Supplies
ppdec::cut ndc 0.35 0.63 y
fbs::rect metal1 0.27 0 0.43 0.63
ppdec::cut ndc 4.43 0.63 y
fbs::rect metal1 4.35 0 4.51 0.63
ppdec::cut pdc 4.43 3.15 y
fbs::rect metal1 4.35 3.15 4.51 $top

# m: a lane in each row, joined in the break
ppdec::cut ndc 0.86 0.63 y
fbs::rect metal1 0.78 0.63 0.94 1.275
ppdec::cut ndc 2.82 0.63 y
fbs::rect metal1 2.74 0.63 2.90 1.44
fbs::rect metal1 0.78 1.115 2.90 1.275
fbs::rect metal1 2.74 1.28 4.34 1.44
ppdec::cut pdc 0.86 2.55 y
ppdec::cut pdc 2.82 2.88 y
fbs::rect metal1 2.74 2.405 2.90 2.88
fbs::rect metal1 0.78 2.405 2.90 2.565
fbs::rect metal1 1.77 1.115 1.93 2.565

# q: lane under m, lane over the PMOS gate contacts
ppdec::cut ndc 3.385 0.63 y
fbs::rect metal1 3.305 0.63 3.465 1.10
fbs::rect metal1 3.305 0.94 4.85 1.10
fbs::rect metal1 4.69 0.94 4.85 1.50
ppdec::cut pdc 3.385 2.88 y
fbs::rect metal1 3.305 2.46 3.465 2.88
fbs::rect metal1 3.305 2.46 4.85 2.62
fbs::rect metal1 4.69 2.18 4.85 2.62

# PP
ppdec::cut ndc 5.11 0.63
ppdec::cut pdc 4.94 3.15
fbs::rect metal1 5.03 0.50 5.19 3.28
fbs::rect metal1 4.86 3.02 5.19 3.28
fbs::via via1 5.28 2.94
fbs::rect metal1 5.03 2.795 5.39 3.085

# A and AM
ppdec::cut ndc 1.68 0.63
ppdec::cut ndc 2.31 0.63
ppdec::cut pdc 1.68 3.15
ppdec::cut pdc 2.31 3.15
fbs::via via1 1.92 0.70
fbs::rect metal1 1.60 0.50 2.03 0.845
fbs::via via1 1.92 3.10
fbs::rect metal1 1.60 2.955 2.03 3.28
fbs::via via1 2.40 0.70
fbs::rect metal1 2.23 0.50 2.51 0.845
fbs::via via1 2.40 3.10
fbs::rect metal1 2.23 2.955 2.51 3.28

# Z and ZB share track 1. Their Via2 pads lie along the track's width so
# that the two drops keep 0.22 um apart.
fbs::rect metal1 0.48 1.52 1.02 1.68
fbs::via via1 0.48 1.60
fbs::via via2 0.48 2.10 x x
fbs::rect metal2 0.38 1.60 0.58 2.10

fbs::rect metal1 0.32 2.08 0.48 2.80
fbs::via via1 0.48 2.80
fbs::via via2 0.48 2.52 x x
fbs::rect metal2 0.38 2.52 0.58 3.10

# X on track 2
fbs::rect metal1 0.96 2.00 1.51 2.16
fbs::via via1 0.96 2.08
fbs::via via2 0.96 1.26 y x
fbs::rect metal2 0.86 1.26 1.06 2.08

# XB drops twice, on tracks 3 and 6: m and X already cross the break.
fbs::via via1 1.44 1.60
fbs::rect metal1 1.28 1.455 1.59 1.77
fbs::via via2 1.44 1.68 y x
fbs::rect metal2 1.34 1.30 1.54 2.02

fbs::via via1 2.88 2.11 x y
fbs::rect metal1 2.35 2.00 3.025 2.22
fbs::via via2 2.88 1.68 y x
fbs::rect metal2 2.78 1.50 2.98 2.11

# NEG on track 7, over to tbp in Metal1
fbs::via via1 3.36 1.78
fbs::via via2 3.36 0.42 y x
fbs::rect metal2 3.26 0.42 3.46 1.78
fbs::rect metal1 2.86 1.62 3.47 1.78
fbs::rect metal1 3.25 1.62 3.47 2.26
fbs::rect metal1 3.25 2.10 3.91 2.26

# NEGB on track 8
fbs::via via1 3.84 1.75 x y
fbs::rect metal1 3.65 1.62 3.985 1.90
fbs::via via2 3.84 0.84 y x
fbs::rect metal2 3.74 0.84 3.94 1.75

# Pins, in the order of the subcircuit line
# A and AM stop 0.11 um short of the top and bottom edges, so that two
# decoders placed above each other in a block keep their A nets apart.
fbs::data_pin A 5 0.11 [expr {$top - 0.11}] input
fbs::data_pin AM 4 0.11 [expr {$top - 0.11}] input
foreach name {X XB Z ZB NEG NEGB} {
    fbs::control_pin $name 0.12 [expr {$width - 0.12}] input
}
fbs::data_pin PP 11 2.58 3.30 output
fbs::rail_ports

fbs::finish $out_dir
quit -noprompt
