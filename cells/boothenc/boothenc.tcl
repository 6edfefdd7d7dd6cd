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

namespace path fbs::rows
set groups [list \
    [pull_pair lo hi hi lo $w(tie_n) $w(tie_p)] \
    [tgate B2I1 n1 hi lo $w(tg_n) $w(tg_p)] \
    [inverter B2I1 n1n $w(inv1_n) $w(inv1_p)] \
    [xor4 B2I B2IM1 x1 $w(xor_x_n) $w(xor_p)] \
    [xnor4 B2I B2IM1 x1n $w(xnor_x_n) $w(xnor_p)] \
    [pull_pair x1 x1n x1n x1 $w(restore_n) $w(restore_p)] \
    [xor4 B2I1 B2I y1 $w(xor_y_n) $w(xor_p)] \
    [xnor4 B2I1 B2I y1n $w(xnor_y_n) $w(xnor_p)] \
    [pull_pair y1 y1n y1n y1 $w(restore_n) $w(restore_p)] \
    [nor2 x1 y1 zb2 $w(nor_n) $w(nor_p)] \
    [nand2 x1n y1n z2 $w(nand_n) $w(nand_p)] \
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

# B inputs on data tracks 3, 2 and 1, in the schematic's port order
set points [fbs::rows::build boothenc $groups {{B2I1 3} {B2I 2} {B2IM1 1}} \
    {NEG NEGB X XB Z ZB} 1.74]
fbs::finish $out_dir
quit -noprompt
