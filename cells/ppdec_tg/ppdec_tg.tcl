# ppdec_tg: radix-4 Booth decoder bit, 12 sites

source [file join [file dirname [info script]] .. .. tech template.tcl]

# ends of the gate poly below the NMOS row and above the PMOS row
set n_cap [expr {$fbs::ndiff_bottom - $fbs::poly_endcap}]
set p_cap [expr {$fbs::pgate_top_max + $fbs::poly_endcap}]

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
fbs::ndiff 0.20 0.75 0.60
fbs::ndiff 0.75 1.90 0.90
fbs::ndiff 2.11 5.26 0.50
fbs::ndiff 2.11 2.93 0.70
fbs::ndiff 3.84 5.26 0.60
fbs::ndiff 4.39 5.26 0.80

# PMOS row
fbs::pdiff 0.71 1.90 1.00
fbs::pdiff 2.11 5.09 0.74
fbs::pdiff 2.11 2.93 1.00
fbs::pdiff 3.84 5.09 0.90

# ZB: z's gate turns over to t3p's gate above the Z contact
fbs::gate $c1 $n_cap 2.23
fbs::rect poly 0.25 2.10 1.18 2.23
fbs::gate $c2 2.10 $p_cap
fbs::poly_contact 0.40 2.08 y

# Z
fbs::gate $c2 $n_cap 1.75
fbs::poly_contact 1.02 1.60 y

# XB on t2n, X on t2p
fbs::gate $c3 $n_cap 1.75
fbs::poly_contact 1.51 1.60 y
fbs::gate $c3 1.93 $p_cap
fbs::poly_contact 1.51 2.08 y

# X crosses the break in poly down to t1n
fbs::rect poly 1.66 2.10 2.13 2.23
fbs::rect poly 2.00 1.62 2.13 2.23
fbs::rect poly 2.00 1.62 [expr {$c4 + 0.13}] 1.75
fbs::gate $c4 $n_cap 1.75

# XB on t1p
fbs::gate $c4 1.93 $p_cap
fbs::poly_contact 2.48 2.08 x

# NEG on tan
fbs::gate $c5 $n_cap 1.85
fbs::poly_contact 2.99 1.70 x

# NEGB on tbn, turning over to tap's gate
fbs::gate $c6 $n_cap 1.85
fbs::poly_contact 3.78 1.70 x
fbs::rect poly 3.32 1.62 [expr {$c6 + 0.13}] 1.75
fbs::rect poly 3.32 1.62 3.45 2.38
fbs::rect poly $c5 2.20 3.45 2.38
fbs::gate $c5 2.20 $p_cap

# NEG on tbp
fbs::gate $c6 2.03 $p_cap
fbs::poly_contact 3.78 2.18 x

# i1 and i2. The two halves of q meet only through i2's gate, contacted
# from each row.
fbs::gate $c7 $n_cap $p_cap
fbs::poly_contact 4.26 1.50 y
fbs::gate $c8 $n_cap $p_cap
fbs::poly_contact 4.77 1.50 y
fbs::poly_contact 4.77 2.18 y

# Supplies
fbs::cut ndc 0.35 0.63 y
fbs::rect metal1 0.27 0 0.43 0.63
fbs::cut ndc 4.43 0.63 y
fbs::rect metal1 4.35 0 4.51 0.63
fbs::cut pdc 4.43 3.15 y
fbs::rect metal1 4.35 3.15 4.51 $top

# m: a lane in each row, joined in the break
fbs::cut ndc 0.86 0.63 y
fbs::rect metal1 0.78 0.63 0.94 1.275
fbs::cut ndc 2.82 0.63 y
fbs::rect metal1 2.74 0.63 2.90 1.44
fbs::rect metal1 0.78 1.115 2.90 1.275
fbs::rect metal1 2.74 1.28 4.34 1.44
fbs::cut pdc 0.86 2.55 y
fbs::cut pdc 2.82 2.88 y
fbs::rect metal1 2.74 2.405 2.90 2.88
fbs::rect metal1 0.78 2.405 2.90 2.565
fbs::rect metal1 1.77 1.115 1.93 2.565

# q: lane under m, lane over the PMOS gate contacts
fbs::cut ndc 3.385 0.63 y
fbs::rect metal1 3.305 0.63 3.465 1.10
fbs::rect metal1 3.305 0.94 4.85 1.10
fbs::rect metal1 4.69 0.94 4.85 1.50
fbs::cut pdc 3.385 2.88 y
fbs::rect metal1 3.305 2.46 3.465 2.88
fbs::rect metal1 3.305 2.46 4.85 2.62
fbs::rect metal1 4.69 2.18 4.85 2.62

# PP
fbs::cut ndc 5.11 0.63
fbs::cut pdc 4.94 3.15
fbs::rect metal1 5.03 0.50 5.19 3.28
fbs::rect metal1 4.86 3.02 5.19 3.28
fbs::via via1 5.28 2.94
fbs::rect metal1 5.03 2.795 5.39 3.085

# A and AM
fbs::cut ndc 1.68 0.63
fbs::cut ndc 2.31 0.63
fbs::cut pdc 1.68 3.15
fbs::cut pdc 2.31 3.15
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
