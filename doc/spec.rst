================================
fused_booth_slice specification
================================

fused_booth_slice is a hard macro for IHP SG13G2 at 1.2 V. It registers two
8-bit two's complement operands, A and B, on the rising edge of CLK and
presents the four radix-4 Booth partial-product rows of their product with
matched bit delays. Each row has nine bits (PP0 to PP3) and a negate bit
(NEG[3:0]). The macro is assembled by abutment from leaf cells that Tcl
scripts draw in Magic 8.3 with the kit's tech file, in the manner of a
datapath slice.

This document fixes the drawing template before any cell is drawn, and the
cells are drawn to it. Findings of the Design review are cited by their ids
(DR-1, R2-1).


Function
========

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 10 8 50

   * - port
     - direction
     - width
     - description
   * - CLK
     - input
     - 1
     - A and B are registered on its rising edge.
   * - A
     - input
     - 8
     - Multiplicand, two's complement (a[7:0]).
   * - B
     - input
     - 8
     - Multiplier, two's complement (b[7:0]).
   * - PP0 to PP3
     - output
     - 9 each
     - Partial-product row i (PPi[8:0], also written PP[i][j]).
   * - NEG
     - output
     - 4
     - Negate bit of each row (NEG[i] belongs to PPi).
   * - VDD, VSS
     - supply
     -
     - 1.2 V

A, B and CLK enter at the bottom edge of the macro on Metal2, and PP and NEG
leave at the top edge on Metal4, the layer on which they pass over the rows
above their own (see `Data tracks`_). The outputs change only after CLK
rises.

Row i is encoded from the bits b(2i+1), b(2i) and b(2i-1) of B, with
b(-1) = 0. Its value is signed9(PP[i]) + NEG[i], where signed9 reads the nine
bits as a two's complement number, and the four rows add up to the product:

.. math::

   \sum_{i=0}^{3} \left( \mathrm{signed9}(PP[i]) + NEG[i] \right) 4^{i} = A \cdot B

The identity holds for all 65536 operand pairs. As an example, take A = 5 and
B = -3 (0xFD):

.. list-table:: Example, A = 5 and B = -3
   :header-rows: 1

   * - row
     - b(2i+1) b(2i) b(2i-1)
     - multiple
     - PP[i]
     - NEG[i]
     - row value
   * - 0
     - 0 1 0
     - +1
     - 0 0000 0101
     - 0
     - 5
   * - 1
     - 1 1 0
     - -1
     - 1 1111 1010
     - 1
     - -5
   * - 2
     - 1 1 1
     - 0
     - 1 1111 1111
     - 1
     - 0
   * - 3
     - 1 1 1
     - 0
     - 1 1111 1111
     - 1
     - 0

The sum is 5 - 5 x 4 = -15. Note that state 111 gives a row of ones with
NEG = 1, which is the row value 0. Rows 2 and 3 above are of that kind.


Encoder and decoder equations
=============================

We use the modified truth table of "Analysis and Design of a High Performance
Radix-4 Booth Scheme in CMOS Technology" (Rahnamaei, 2021), section 3,
equations (5) to (7) and Table 2. It replaces the usual 2X control by Z, which
is 0 only in the two neutral states, and derives 2X in the decoder.

.. list-table:: Encoder outputs of row i
   :header-rows: 1
   :widths: 12 60

   * - signal
     - definition
   * - NEG
     - b(2i+1)
   * - X
     - b(2i) XOR b(2i-1)
   * - ZB
     - 1 when b(2i+1), b(2i) and b(2i-1) are equal
   * - Z
     - NOT ZB, from an inverter
   * - 2X
     - (NOT X) AND Z

Bit j (0 to 8) of row i is

.. math::

   PP[i][j] = NEG \oplus \left( X \cdot a[j] + 2X \cdot a[j-1] \right)

with a[-1] = 0 and a[8] = a[7]. The eight encoder states are:

.. list-table:: Encoder states
   :header-rows: 1

   * - b(2i+1) b(2i) b(2i-1)
     - multiple
     - NEG
     - X
     - ZB
     - Z
     - 2X
   * - 0 0 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 0 0 1
     - +1
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 0 1 0
     - +1
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 0 1 1
     - +2
     - 0
     - 0
     - 0
     - 1
     - 1
   * - 1 0 0
     - -2
     - 1
     - 0
     - 0
     - 1
     - 1
   * - 1 0 1
     - -1
     - 1
     - 1
     - 0
     - 1
     - 0
   * - 1 1 0
     - -1
     - 1
     - 1
     - 0
     - 1
     - 0
   * - 1 1 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0

Row 0 only reaches the four states with b(-1) = 0. The constants b(-1) and
a[-1] come from the tie cell, so that no gate is tied straight to a rail.


Template
========

Coordinates are in the cell's frame, with the origin at the lower left
corner of the outline and VSS along the bottom edge.

.. list-table:: Cell template
   :header-rows: 1
   :widths: 18 50 32

   * - item
     - value
     - reason
   * - devices
     - sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um, 1.2 V
     - the kit's core devices
   * - slice height
     - 3.78 um (9 Metal1 tracks of 0.42 um)
     - our cells sit in the kit's rows
   * - site
     - CoreSite, 0.48 x 3.78 um. Cell widths are whole numbers of sites.
     - the kit's site
   * - decoder bit pitch
     - 12 sites (5.76 um) for ppdec_tg and ppdec_split
     - the two decoders swap without moving anything else
   * - register bit width
     - 14 sites (6.72 um), fixed from a trial bit (see `dff4_sc`_)
     - a static flip-flop bit does not fit 12 sites (DR-3)
   * - Metal1 rails
     - VSS at y = 0 and VDD at y = 3.78 um, 0.44 um wide, centred on the cell
       edge, across the whole cell width
     - the kit's rails, so rows flip and share them
   * - data pins
     - Metal2, vertical, 0.20 um wide, centred on x = 0.48k for k = 1 to
       the width in sites less one, which is the tech LEF's Metal2 grid
     - data runs up the bit columns
   * - control pins
     - Metal3, horizontal, 0.20 um wide, centred on y = 0.42k (k = 1 to 8),
       one fixed track per control in every cell of a row
     - controls run along the row and are strapped once at the macro level
   * - pin ends
     - at least 0.12 um inside the left and right cell edges
     - no shorts when cells abut each other or kit cells
   * - NWell
     - y from 1.75 to 4.17 um, x from -0.24 um to the width plus 0.24 um
     - the kit's well edges
   * - pSD
     - derived by Magic from the drawn p-diffusion, within the bounds given
       under `Change of the pSD rule`_
     - Magic has no drawable pSD layer
   * - outline
     - prBoundary (189/4)
     - the kit's abutment tools and KLayout read the outline from it
   * - taps
     - leaf cells have substrate ties under VSS but no NWell tie. In the
       macro a tap cell is placed at most every 4 decoder bits, and an
       endcap with taps at both row ends. A block places our tap as
       described under `ORFS tracks`_
     - LU.a and LU.b allow 20 um, and this keeps every device within about
       12 um of a tap

Control tracks
--------------

Each control has one Metal3 track, the same in all cells of a row.

.. list-table:: Control tracks
   :header-rows: 1

   * - track
     - y (um)
     - control
   * - 1
     - 0.42
     - NEG
   * - 2
     - 0.84
     - NEGB
   * - 3
     - 1.26
     - X
   * - 4
     - 1.68
     - XB
   * - 5
     - 2.10
     - Z
   * - 6
     - 2.52
     - ZB
   * - 7
     - 2.94
     - free
   * - 8
     - 3.36
     - free

Tracks 7 and 8 are kept free in all cells for the radix-8 option and for
the macro's straps. Over the decoder columns the macro takes track 7 for the
jogs from each PP pin to its Metal4 line (design review R4-3).

Data tracks
-----------

The plan put the data pins on x = 0.24 + 0.48k, halfway between the Metal2
tracks of the kit's tech LEF (pitch 0.48 um, offset 0), where a pin blocks two
tracks and can only be reached off grid. They now sit on the tracks, and a
decoder bit of 12 sites has 11 data tracks.

Column j of a PP row carries two Metal2 lines through the decoder bit. A
carries a[j] and AM carries a[j-1] up the column through all four rows. The
decoder's A and AM pins lie on these lines and end 0.11 um short of the top
and bottom edges, so that two decoders placed above each other in a block do
not join their A nets, and the macro closes the gaps. The PP outputs of the
column's four rows pass over the decoders above them on Metal4, so a decoder
may use every other Metal2 track for its own wiring. Its PP pin is a Metal2
pin that covers Metal3 track 7. Each row's PP reaches its own Metal4 track
over a Metal3 jog on track 7 from the pin, because the pin has the same x in
every row, and the four lines run up the column to the macro's PP pins at
the top edge, which are on Metal4.

The plan kept six Metal2 tracks of the column free (A, AM and four PP lines).
A 12-site decoder cannot be wired that way, because its transmission gates
need two poly contacts in most gate columns and every control needs its own
Metal2 drop from its Metal3 track (design review DR-22). Metal4 is free over
the decoder columns, and the encoder column already passes B and NEG on it.

boothenc wires its own stages on Metal1 lanes, Metal2 and Metal3 across its
whole width (see `boothenc`_), so it keeps no Metal2 track free. The B bits of
the rows above and the NEG outputs of the rows below therefore pass over the
encoder column on Metal4, and the control straps of a row start at
boothenc's output pins rather than at the row's left end.

No metal of a cell other than the rails comes within 0.12 um of its left or
right edge, so two cells abut with at least 0.24 um between their wires
(Metal2 and Metal3 need 0.21 um).

ORFS tracks
-----------

The make_tracks.tcl of the ORFS ihp-sg13g2 platform puts Metal2 and Metal4 on
x = 0.42k and Metal1, Metal3 and Metal5 on y = 0.48k, which swaps the tech
LEF's pitches. Our data pins on x = 0.48k then meet a Metal2 track only every
7 sites (3.36 um), and our control pins on y = 0.42k meet a Metal3 track
only every 8 control tracks.

The router reaches our pins on the platform's tracks all the same.
blocks/libtest, built with ``make libtest``, places two dff4_sc, two
boothenc and eight ppdec_tg beside kit flip-flops and XORs (dff4_sc since
step 5), and the router's pin access finds
access points for every pin (none without), with vias set off the track and
short Metal2 jogs across it into the pin. Detailed routing ends with no
violation. The block therefore keeps the platform's tracks. That run placed
the 79-site boothenc. The 44-site drawing first stopped in global routing at
one B pin, and routes since its B pins were lengthened (see `boothenc`_ and
design review DR-27).
blocks/libtest/make_tracks.tcl puts Metal1 to Metal5 on the template's grid
instead; a run with it as MAKE_TRACKS also routes with no violation, but pin
access takes about 6 minutes in each of the two routing steps, against under
a minute on the platform's tracks.

The first build failed the kit's KLayout deck at one place on both grids,
V1.a and M2.c1 at boothenc's B2IM1: the router dropped a Via1 on the pin's
Metal1 pad at x = 7.13 um, over the cell's own Via1. Magic writes no cut
layers into the LEF, and its LEF made the whole net of a pin (Metal1 pads and
poly included) part of the PIN. Our LEF is now written with
``lef write -pinonly``, so only the labelled Metal2 or Metal3 pin shape is the
PIN and the rest of the net is an obstruction (design review DR-25). The
block then passes signoff's routed check (doc/reports/libtest.txt).

A block that places boothenc or dff4_sc cannot hold a tap every 4 decoder
bits in every row, since they are 44 and 66 sites wide. The platform also
puts a TopMetal1 strap every 37.8 um, VSS and VDD by turns, with a via stack
from every rail up to it, and the stack's Metal2 pads come within 0.21 um of
the Metal2 that our cells have near their rails (design review DR-29).
blocks/libtest/tapcell.tcl therefore keeps every cell out from under the
straps and 0.21 um beside them with placement blockages, cuts each row there
into segments, and places our tap at both ends of every segment. In
blocks/libtest the segments are 25, 72 and 56 sites long, so dff4_sc fits
between two taps and no device is more than 17 um from one.
blocks/libtest/strap_keepout_check.tcl runs after pdngen and stops the
build if a strap over the core has no blockage. The kit's cells keep their
own ties. The deck's LU rules find no error on the routed block.


Change of the pSD rule
======================

The template section of the fused-booth-slice architecture asked for one pSD
band from y = 1.76 to 3.60 um, reaching 0.07 um past both cell edges, exactly
as the kit's cells draw it. It was found while drawing the first cells that
this band cannot be made, so this section changes that line of the plan.

Magic has no drawable pSD layer in the kit's tech file. It derives pSD when it
writes GDS, as 0.18 um around p-diffusion and 0.30 um around PMOS gates, and
then merges gaps under 0.37 um. Rule NW.c keeps p-diffusion at least 0.31 um
inside NWell, so p-diffusion starts at y = 2.06 um or above. Only a PMOS
gate's 0.30 um reaches down to y = 1.76 um. A source or drain region at the
side edge of a cell reaches y = 1.88 um at best, so the band cannot be
reproduced at the edges. A pSD that reached the edge at another height would
leave a notch narrower than 0.31 um (pSD.b) against the band of a kit
neighbour.

The template therefore becomes:

.. list-table:: pSD and NMOS placement
   :header-rows: 1
   :widths: 30 70

   * - item
     - rule
   * - pSD
     - what Magic derives from the drawn p-diffusion, lying within y = 1.76 to
       3.60 um
   * - PMOS gates
     - within y = 2.06 to 3.30 um
   * - p-diffusion
     - within y = 2.06 to 3.42 um
   * - side edges
     - pSD at least 0.47 um inside the left and right cell edges, so
       p-diffusion at least 0.65 um inside
   * - NMOS gates
     - at or below y = 1.46 um (0.30 um from pSD, pSD.j)
   * - n-diffusion
     - from y = 0.48 um up, because the pSD around a kit neighbour's rail tie
       reaches y = 0.18 um and an NMOS gate must stay 0.30 um from it (pSD.j);
       this leaves 0.90 um for an NMOS finger

The band of a kit cell reaches 0.07 um into its neighbour, and the kit's
sg13g2_decap_4 draws pSD 0.16 um past its left edge, so our pSD stays 0.47 um
inside our edges and at least 0.31 um from either (pSD.b). The first rule,
0.38 um, was found too small with decap_4 beside boothenc, where the pSD gap
was 0.245 um. Two of our cells side by side are at least 0.94 um apart in
pSD. The cost is about 0.54 um of PMOS row at each side of a cell. signoff's
abutment check places every cell beside the kit's fill, decap, tie and
antenna cells and a few logic cells (``library.abuts``), in every flip.

pSD reaches a side edge only under VSS, away from the band. Every cell has a
p-substrate tie there, an Activ strip across the whole cell width, 0.30 um
high and centred on the rail, with a contact in each site. The pSD that Magic
derives around it (0.03 um) meets the pSD that the kit's cells draw under
their VSS rails, so a lone sg13g2_fill_1, whose piece of 0.22 um2 is under
pSD.k's 0.25 um2, always merges with a neighbour's (design review DR-23). The
tap cell is 2 sites (0.96 um) wide and adds an NWell tie under VDD, the same
kind of strip.


Cells
=====

.. list-table:: Cells of the first release
   :header-rows: 1
   :widths: 20 80

   * - cell
     - function
   * - boothenc
     - NEG, NEGB, X, XB, Z and ZB of one row from B2I1, B2I and B2IM1
   * - ppdec_tg
     - one decoder bit with transmission gates
   * - ppdec_split
     - the same bit with the NMOS and PMOS pass devices of each gate
       separated, with a single contact on its output node
   * - xor_fs, xor_nfs
     - full-swing and non-full-swing XOR/XNOR (the gates of figure 6 in
       Rahnamaei, 2021)
   * - dff4_sc
     - four rising-edge flip-flops with one shared local clock inverter pair
   * - clkspine
     - the macro's clock entry, buffering CLK to the dff4_sc clock pins over
       equal wire lengths
   * - tap
     - NWell and substrate ties under the rails
   * - endcap
     - the row end, containing taps and terminating NWell and pSD
   * - tie
     - constant high and low outputs
   * - pprow_tg, pprow_split
     - one PP row as an array: endcap, boothenc, tap, bits 0 to 3, tap, bits
       4 to 7, tap, bit 8 and endcap, with ppdec_tg or ppdec_split

xor_nfs is the only cell whose output levels are stated to signoff relative to
vdd. The row arrays are listed as cells because signoff judges abutted slices
as an array, and the glitch bench runs on them (DR-7).

ppdec_tg passes a[j] under X and a[j-1] under 2X, and pulls its mux node to 0
in the two neutral states. The AM path is gated by XB and Z in series (2X)
because a path gated by XB alone would pass a[j-1] = 1 against the pull-down
in states 000 and 111. A full-swing XOR with NEG follows. ppdec_split has the
function, pitch and pins of ppdec_tg, with the pass devices split as in
section 3 of Rahnamaei (2021).

ppdec_tg's schematic (cells/ppdec_tg/ppdec_tg.spice) has 15 devices. The mux
node m is driven by the transmission gate of a[j] under X, by the two gates
of a[j-1] under XB and Z in series, and by an NMOS under ZB to VSS. The 2X
path is drawn as an NMOS pair (node kn) and a PMOS pair (node kp) in
parallel, which is the same function as one series pair of transmission
gates and saves two contacts. The XOR with NEG passes m under NEG to a node
q through a transmission gate, and drives q with the inverse of m under NEGB
through a clocked inverter (nodes mbn and mbp). An inverter drives PP from q.
The widths were set with benches/ppdec_tg_sizing.sp on the schematic, against
the kit's mux2_1 into xor2_1 on the same bench (40 ps and 60 ps ramps, 5 fF on
PP). t2p and t3p are 1.00 um rather than the 1.24 um of that first sizing, so
that two rows of poly contacts fit between the device rows (DR-22).

.. list-table:: ppdec_tg schematic against mux2_1 into xor2_1, slowest
   rise or fall, ps (benches/ppdec_tg_sizing.sp on the final schematic)
   :header-rows: 1

   * - arc
     - ppdec_tg, typ
     - kit, typ
     - ppdec_tg, slow
     - kit, slow
   * - A to PP
     - 155.5
     - 232.6
     - 251.8
     - 367.7
   * - AM to PP (2X)
     - 180.0
     - 232.8
     - 292.6
     - 368.0
   * - NEG to PP
     - 100.5
     - 104.9
     - 161.3
     - 166.6

The kit chain of the datasheet, worked out from the kit's Liberty tables
rather than simulated, gives 229.5 ps (typ) and 363.3 ps (slow) for A to PP,
within 1.3 % of this bench's 232.6 ps and 367.7 ps.

.. list-table:: ppdec_tg ports
   :header-rows: 1
   :widths: 20 15 65

   * - pin
     - direction
     - layer
   * - A, AM
     - input
     - Metal2 on data tracks 5 and 4, from 0.11 um above the bottom edge to
       0.11 um below the top edge
   * - X, XB, Z, ZB, NEG, NEGB
     - input
     - Metal3, each on its control track, from x = 0.12 to 5.64 um
   * - PP
     - output
     - Metal2 on data track 11, y = 2.58 to 3.30 um, over Metal3 track 7
   * - VDD, VSS
     - supply
     - Metal1 rails

The drawing is 12 sites (5.76 um). Left to right, its gate columns are the
ZB pull-down, t3n and t3p, t2n and t2p, a diffusion break where the A and AM
pins come down, t1n and t1p, the transmission gate and clocked inverter of
the XOR, and the two inverters. Most columns carry different gates in the
NMOS and PMOS rows, so the channel holds two rows of poly contacts, one for
NMOS gates and one for PMOS gates. X and NEGB cross from one row to the other
in poly and NEG in Metal1. Each control comes down from its Metal3 track
through Via2 to a short Metal2 drop: Z and ZB on track 1 (y 1.60 to 2.10
and 2.52 to 3.10), X on track 2, XB on tracks 3 and 6, NEG on track 7 and
NEGB on track 8. Tracks 9 and 10 are empty. m runs in a Metal1 lane in each
row, joined between the A and AM pins. The NMOS and PMOS halves of q are
joined only through the gate poly of the output inverter, which is contacted
from each row, so the two halves of q meet through that gate's poly.

The cell's boundary (prBoundary) and LEF SIZE are 5.76 um. signoff's pitch_tg
row measures the GDS bounding box instead, 6.24 um, because the NWell runs
0.24 um past each side edge as in the kit's cells, so the row stays in the
pending list with a tool reason and verify/pitch.tcl checks the LEF SIZE in
`make test`.

signoff's pex extracts 15.2 fF of wiring in the cell. The control pins present
4.8 to 7.0 fF at typ_1p20V_25C, much more than their gates, because each
Metal3 pin runs the whole cell width beside two other control tracks and the
characterisation holds those at their levels. The A and AM inputs present 15.1
and 15.4 fF while their pass gate conducts, since they drive the mux node
through it (DR-21). With the gate shut, which is most encoder states, they
present little more than the pass devices' diffusion. The Liberty leaves those
states out, so an early analysis over-states the load on a register that
drives A and AM lines. The datasheet (doc/cells/ppdec_tg.rst) gives the delays
and energies from the Liberty at both corners.

boothenc
--------

.. list-table:: boothenc ports
   :header-rows: 1
   :widths: 20 15 65

   * - pin
     - direction
     - layer
   * - B2I1, B2I, B2IM1
     - input
     - Metal2 (b(2i+1), b(2i), b(2i-1)): B2I1 on data track 1 (x = 0.48 um)
       from y = 1.40 to 3.65 um, B2IM1 on data track 2 (x = 0.96 um) from
       1.30 to 3.65 um, B2I on data track 11 (x = 5.28 um) from 2.12 to
       3.05 um. Above y = 2.83 um no Metal3 of the cell comes within
       spacing of a Via2 pad on B2I1 or B2IM1, so each holds a Metal3 track
       of the platform's 0.48 um grid in any row (design review DR-27)
   * - NEG, NEGB, X, XB, Z, ZB
     - output
     - Metal3, each on its control track, from its driver to x = 21.00 um
       (NEG from 14.50, NEGB 15.52, X 16.73, Z 17.76, ZB 18.79, XB 19.83)
   * - VDD, VSS
     - supply
     - Metal1 rails

NEGB is provided because the decoder's full-swing XOR takes both polarities of
NEG. boothenc is static CMOS, and every select passes three stages. Below, b1,
b0 and bm stand for B2I1, B2I and B2IM1.

.. list-table:: boothenc's stages
   :header-rows: 1
   :widths: 10 90

   * - stage
     - nets
   * - 1
     - t = NAND(b0, bm), r = NOR(b0, bm), and two inverters of b1: b1n for
       the logic and a smaller b1s for the NEG path
   * - 2
     - xn = NOT((b0 + bm) t), the XNOR, and xr = NOT(b0 bm + r), the XOR;
       zbi = NOT((b1 + b0 + bm)(b1n + t)), which is 1 when the three bits are
       equal; zi = NOT(b1 b0 bm + b1n r); b1r = NOT b1s
   * - 3
     - two-finger inverters (1.80 um NMOS, 2.48 um PMOS): X from xn, XB from
       xr, Z from zbi, ZB from zi, NEG from b1s and NEGB from b1r

Every output is therefore a full-swing inverter output (DR-1), and Z comes
from the inverter of zbi. NEG passes two stages and NEGB three. Their timing
against the selects is set by the size of b1s (0.30 um NMOS, 0.36 um PMOS),
not by the number of stages, because NEG = b(2i+1) needs an even number of
inversions and the selects an odd one after stage 1. The stage-1 gates load
each B pin with a few gates only, so that the register drives the encoder
quickly (R3-1); the earlier non-full-swing XOR passed the B pins straight
into its outputs and presented 27 to 48 fF (DR-17).

The widths were set on the schematic under a single-copy version of the
encoder bench with the register stand-ins (see `Encoder bench`_), with
estimated wiring, by changing one gate's widths at a
time by a quarter either way and keeping what lowered the slowest arrival
plus 0.3 times the NEG-to-select skew. The search moved three widths (t's
PMOS to 0.56 um, b1s's PMOS to 0.48 um and xn's PMOS to 0.99 um) and gained
4 ps on the slowest arrival and 20 ps on the skew, so the sizing is close to
flat there.

b1s was then made smaller again, to 0.30 and 0.36 um, on the schematic with
the extracted drawing's wiring added net by net, which delays NEG towards the
selects: the NEG-to-select skew fell by about 27 ps (typ) in that run and the
slowest arrival did not move. A wider r NMOS (0.90 um) was tried the same way
and was 9 ps slower.

The drawing is 44 sites (21.12 um) and holds 58 devices in 37 gate columns.
Most gate columns carry an NMOS and a PMOS of the same input. The two stage-2
gates of each pair share columns the other way round: xn's NMOS with xr's
PMOS and xr's NMOS with xn's PMOS, and zi's NMOS with zbi's PMOS and zbi's
NMOS with zi's PMOS, so that the series devices of both share uncontacted
nodes. The t and r devices of the X pair stand alone at the cell's edges,
where n-diffusion needs 0.21 um to the edge against 0.65 um for p-diffusion,
or over a break in the other row. The stage-1 and stage-2 devices have one
contact per source or drain, at the outer edge of their row, which leaves
Metal1 lanes along the inner half of each row for t, r, B2I and the inner
nodes of the stage-2 gates. Metal2 and Metal3 carry the rest. signoff's pex
extracts 56.8 fF of wiring, against 74.8 fF in the 79-site drawing. The
layout has no slack left at 44 sites, so a change that needs more room would
make it 45.

Every Metal3 track is taken over most of the cell, which leaves a router
little room to reach a B pin. B2I1 first stood on
data track 8 and B2IM1 on track 15, each under Metal3 and boxed in by other
nets' Metal2 above and below. In blocks/libtest the router found no access
point on B2I1 (DRT-0073), because our LEF shows the rest of a pin's net as
an obstruction (DR-25), its own Metal3 included, and once B2I1 had moved it
left five Metal2 shorts at B2IM1 through 43 rounds of detailed routing. A
B2IM1 pin on track 11 under B2I, open to the bottom edge, had no access point
either, because the router wants a Via1 or Via2 on the pin itself. B2I1 and
B2IM1 now stand on data tracks 1 and 2 at the left edge, where the Metal3
runs end: B2I1 has its Metal3 track run left to it, and B2IM1 joins its own
via column at x = 1.635 um in Metal2. B2I1 and the B2IM1 of one encoder were
then reached, but B2I1's Metal3 track crosses B2IM1 and left a window of
0.44 um on it, which the platform's Metal3 tracks missed in the other
encoder's row (design review DR-27). Both pins now run up to y = 3.65 um,
past xr's track, where the window for a Via2 centre is 0.575 um on B2IM1
and 1.0 um on B2I1, more than the platform's Metal3 pitch of 0.48 um.
blocks/libtest then routes with complete pin access.

boothenc's design load on each control is the row it drives: nine ppdec_tg
control inputs, each at the pin capacitance of the committed Liberty at
typ_1p20V_25C, and the Metal3 between them. The decoder's own control pins
already hold the Metal3 over 5.52 um of each 5.76 um pitch, so the bench adds
only the rest of the track, 0.24 um at each decoder and 0.96 um over each of
the three taps, with the Metal3 figures of the ORFS ihp-sg13g2 platform
(0.183 fF/um, 1.54 ohm/um). The track's resistance, 84 ohm over 54.72 um, is
spread over twelve pi sections with a decoder input at the end of each pitch.
benches/boothenc_load.tcl writes the bench from the Liberty.

.. list-table:: boothenc's design load per control, typ_1p20V_25C
   :header-rows: 1

   * - control
     - decoder input, fF
     - total, fF
     - against the first load
   * - NEG
     - 5.75
     - 52.7
     - 1.31
   * - NEGB
     - 5.86
     - 53.7
     - 1.33
   * - X
     - 6.58
     - 60.1
     - 1.49
   * - XB
     - 6.98
     - 63.8
     - 1.58
   * - Z
     - 4.80
     - 44.2
     - 1.10
   * - ZB
     - 5.77
     - 52.9
     - 1.31

The first load, before ppdec_tg was drawn, took each decoder input as the
gates of an sg13_lv_nmos of 0.74 um and an sg13_lv_pmos of 1.12 um (2.85 fF
at typ_1p20V_25C, benches/first_design_load.sp) and 60 um of Metal3 as
14.6 fF in three sections, 40.3 fF in all. The measured loads are heavier,
mostly because each control pin couples to the two control tracks beside
it. boothenc's drivers were re-sized in proportion to each load above 20 %
(three fingers for X, XB, NEG, NEGB and ZB), which made the cell 88 sites
wide. That drawing was run on the encoder bench at both corners and its
slowest arrival was later, 383.1 ps against 377.7 ps at typ_1p20V_25C and
628.8 ps against 620.0 ps at slow_1p08V_125C, because the small stage-2
gates then drive 30 to 60 % more. Its NEG-to-select skew fell by 10 to 15 ps.
The drivers were therefore kept at their first sizes and the 79-site
drawing, and the encoder's sizing goes to its redesign for the encoder
budget (design review DR-24).

dff4_sc
-------

dff4_sc holds four rising-edge flip-flops that share one local clock
inverter pair, so that the four bits see one clock edge. CLK drives cn
through the first inverter and cn drives cp through the second. Each bit has
a clocked-inverter master that is open while CLK is low, the master inverter
and a weak clocked feedback, a transmission-gate slave that is open while
CLK is high, the slave inverter and a weak clocked feedback, and a
two-finger Q driver of 1.80 um NMOS and 2.48 um PMOS. The schematic
(cells/dff4_sc/dff4_sc.spice) has 84 devices.

.. list-table:: dff4_sc ports
   :header-rows: 1
   :widths: 20 15 65

   * - pin
     - direction
     - layer
   * - CLK
     - input
     - Metal2 on data track 30 (x = 14.40 um), y = 0.11 to 1.865 um
   * - D0, D1, D2, D3
     - input
     - Metal2 on data tracks 2, 16, 37 and 51 (x = 0.96, 7.68, 17.76 and
       24.48 um), y = 0.11 to 1.345 um
   * - Q0, Q1, Q2, Q3
     - output
     - Metal2 on data tracks 12, 26, 47 and 61 (x = 5.76, 12.48, 22.56 and
       29.28 um), y = 2.62 to 3.65 um
   * - VDD, VSS
     - supply
     - Metal1 rails

The drawing is 66 sites (31.68 um). Left to right it holds one site of
margin, bits 0 and 1, the clock pair (7 sites), bits 2 and 3 and two sites
of margin, which keep p-diffusion 0.65 um from both edges. The four bits are
one drawing moved by whole sites, 14 sites apart, and the clock pair stands
between bits 1 and 2, where its cn and cp drops are within 0.3 um of the
middle of the cell. signoff's pex extracts 34.9 fF of wiring in the cell.

We fixed the bit width on a trial bit, one flip-flop bit drawn alone with the
template and its part of the cn and cp tracks. It passed the kit's KLayout
decks with no violation but LU.a, which needs the taps of a row, and matched
a one-bit schematic in Netgen. A bit has 11 gate columns (ia, ib, fb, fa, m,
t, gb, ga, the two Q fingers and s) with shared diffusion in both rows, and
the width is set by those columns and by three wide gaps. ib, fb, t and gb
carry opposite clocks in their NMOS and PMOS, so each pair of them needs
three gate contacts in the channel (cp turns over in poly from one column to
the other, and each cn gate has its own contact). The straps that join the
NMOS and PMOS halves of mb, m and s run up between those contacts, in the
gaps after ib (0.81 um), m (0.535 um) and t (0.725 um). The bit takes
6.60 um of the 6.72 um pitch. Drawn alone it needs 17 sites, because
p-diffusion must keep 0.65 um from each side edge, which the register pays
only once at each end.

cn and cp cross the cell on Metal3 tracks 3 and 5 (y = 1.26 and 2.10 um),
the only Metal3 in the cell. Tracks 4 and 5 were tried first and coupled cn
to cp by 8.1 fF, and the two switch against each other. Tracks 3 and 5 leave
3.4 fF (``signoff extract``). The D and CLK pins end below the cn track and
the Q pins start above the cp track, so the window for the centre of a
router's Via2 with no Metal3 of the cell within spacing is 0.55 um on D and
CLK and 0.74 um on Q, more than the platform's Metal3 pitch of 0.48 um
(design review DR-27).

The clock inverters are two fingers each, 1.80 um NMOS and 2.48 um PMOS,
twice the sizes of the first schematic. The drawn cn and cp carry 11.7 and
10.0 fF of wiring (``signoff extract``), which the first sizes did not allow
for. The schematic was changed with the drawing.

Register rows
-------------

Q[7] of the A register feeds the A line of column 7, the AM line of column 8
and, because bit 8 takes a[7] in place of a[8], the A line of column 8 too.
It would carry three lines and 12 decoder inputs against two lines and 8 for
the other bits (DR-4, R2-2). The macro therefore has a 17th flip-flop, which
holds a copy of a[7] and drives column 8's A line. Q[0] to Q[7] then carry
the load of the plan, two Metal2 lines and eight decoder inputs, and the copy
carries one line and four inputs. The copy is given a matching load of four
decoder inputs and one line with the macro (step 10), and the matched-delay
bench prints the A path of every bit.

The 17th flip-flop is bit 0 of a fifth dff4_sc, clocked from a fifth
balanced clkspine output, so that it takes the same clock edge as the other
16 bits. Its other three bits are spare. The B register's odd bits b1, b3 and
b5 each feed two encoders, and the spare bits can hold copies of them, so that
every encoder pin has a flip-flop of its own. That choice is made with the
register arrangement of R5-3.

The sum below counts whole sites in rows of 3.78 um. The endcap is not drawn
yet and is counted at 2 sites, the width of our tap, since it holds the same
ties and ends NWell and pSD. Each register row has a tap between its two
dff4_sc, and row 3 one after its dff4_sc, because with taps only at the row
ends the middle of the row would be more than 20 um from a tap (LU.a,
LU.b).

.. list-table:: Floorplan sum with the 66-site dff4_sc
   :header-rows: 1
   :widths: 28 52 20

   * - row
     - cells, in sites
     - width, sites
   * - PP rows 0 to 3
     - endcap 2, boothenc 44, tap 2, ppdec_tg 4 x 12, tap 2, ppdec_tg
       4 x 12, tap 2, ppdec_tg 12, endcap 2
     - 162
   * - register rows 1 and 2
     - endcap 2, dff4_sc 66, tap 2, dff4_sc 66, endcap 2
     - 138
   * - register row 3
     - endcap 2, dff4_sc 66, tap 2, clkspine and tie in up to 90, endcap 2
     - 162

Seven rows of 162 sites make 77.76 by 26.46 um, which is 2057.5 um2 against
the area row's 2100 um2. The stretch of 1700 um2 is out of reach with three
register rows. With two register rows the macro would be 1763.6 um2, but the
two rows leave only 24 sites each beside their dff4_sc, which is too little
for clkspine, tie and nine matched A buffers (each driving about 127 fF), and
a one-bit flip-flop there would have a clock pair of its own. A bit with its
own pair differs from the shared-pair bits by up to 36.6 ps in CLK-to-Q at
typ_1p20V_25C (the planted fault dff4_own_inverter on the skew bench), far
beyond the 3 ps of the dff4_skew row.


Corners
=======

.. list-table:: Corners
   :header-rows: 1

   * - name
     - process
     - VDD
     - temperature
     - use
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C
     - slow
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - -40 C
     - hold, added before the block with the macro is built

The corner names follow the kit's Liberty files. Our Liberty uses the kit's
units (ns, pF, uA, pW) and thresholds (delay at 50 %, slew from 20 % to
80 %), so that OpenSTA can mix our cells with the kit's.

An arc whose delay depends on the side inputs (a PP output reached through the
A path or through the encoder path, for example) is written twice: once for
the slowest side state, which setup analysis uses, and once for the fastest,
as a timing group of its own with the `when` that selects it. OpenSTA then
takes the earliest arrival for hold. This fails for ppdec_tg with A or AM tied
to a constant (a[-1] in bit 0, for example). Its Liberty function carries XB
only in the 2X term, so OpenSTA disables the XB to PP arcs and misses PP's
earliest arrival through XB, which leads X. With only the slowest state, a
user's register clocked 200 ps after the macro and needing 20 ps of hold would
show +60 ps of slack (encoder path 280 ps at the fast corner) while the A path
(180 ps) gives -40 ps.


Characterisation
================

Every cell's Liberty comes from our own characteriser, char/char.tcl, run on
the netlist that ``signoff extract`` writes (build/extracted/CELL.spice) with
the kit's sg13_lv models at each corner of the locked limits file. signoff's
arcs check simulates the same netlist again, so the tables must agree with it
within 5 % or 2 ps.

Each cell has a short description, cells/CELL/CELL.char, which gives its
inputs, the Liberty function of each output and the kit cell that its
datasheet compares it with. The arcs follow from the functions. For every
output and input we find each side state (the values of the other inputs) in
which a change of the input changes the output, and group the states by the
sense of the change. A pin pair with both senses, such as B2I to X, gets one
timing group for each sense with the ``when`` that selects it (``!B2IM1`` and
``B2IM1``), as the kit writes its XOR. A pin pair with one sense gets no
``when``. Each table entry is that of the slowest side state which the group
allows, at that grid point, and the transition is the one of the same state.
A group with several side states is followed by a second group for its
fastest state, whose ``when`` names that state in full, so that OpenSTA takes
the early arrival for hold (R2-1). The fastest state is the one with the
least sum of rise and fall delay at 96.6 ps and 23.4 fF.

The characteriser runs one ngspice deck for each input and side state. The
deck loops over the whole grid in its ``.control`` section, and measures
every output that switches on both edges of the input, so the model files are
loaded once per deck. Each deck runs in its own folder with one thread, and
the decks share a pool of workers whose size is a count (``JOBS`` for make,
all cores by default). A deck that fails, a log with an ngspice error, a
measure that did not complete or an output that has not settled within 2 % of
its rail at the end of its window stops the run with the deck's path.

.. list-table:: Characterisation conditions
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - input transition (index_1)
     - 18.6, 96.6, 174, 329.4 and 640.8 ps, 20 % to 80 %. These are the
       kit's own index points up to 640.8 ps, which is also max_transition.
   * - output load (index_2)
     - 1, 23.4, 64.8, 108 and 180 fF, again the kit's points, with
       max_capacitance 180 fF. Every output of the cell carries the load.
   * - input waveform
     - a straight ramp from rail to rail, lasting the transition over 0.6
   * - delay and transition
     - input 50 % to output 50 %, output 20 % to 80 %
   * - internal energy
     - the energy from VDD over the edge's window, less leakage and less
       C V\ :sup:`2` for each output that rises, shared evenly by the
       outputs that switch on that edge. A table entry is the mean over the
       side states in which the output switches.
   * - input capacitance
     - the charge into the pin over its swing, at 96.6 ps and 1 fF, the mean
       over the pin's side states, with the least and greatest as the range
       (the side states in which the pin moves an output, so a pass-gate
       input's states with its gate shut are in neither)
   * - leakage
     - VDD times the supply current at DC, for every input state
   * - ngspice options
     - ``method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``. With the default
       truncation tolerance the output transitions at 1 fF were 2.5 ps above
       signoff's own simulation (DR-18).

The Liberty files are lib/fused_booth_slice_typ_1p20V_25C.lib and
lib/fused_booth_slice_slow_1p08V_125C.lib, with the kit's units and header.
char/specify.tcl writes each cell's Verilog specify block from the typical
Liberty, at the bench conditions of 40 ps and 5 fF, and char/datasheet.tcl
writes its datasheet, doc/cells/CELL.rst, from both Liberty files, the LEF
and the kit's Liberty. ``make`` refreshes all of these, and CI rebuilds them
from the sources on every run, where signoff's rebuilt check compares them
with the committed copies.

tests/tcl/char.test checks the characteriser against hand calculations on a
1 kohm resistor into 108 fF: the table gives 75.3 ps for 0.693 RC (74.8 ps)
and 149.4 ps for the transition, ln 4 times RC (149.7 ps), and the input
capacitance at 1 fF reads 1.000 fF. A garbled or failed measure, a missing
log, a failed simulation and an unsettled output each stop the run.

Flip-flops
----------

A clocked cell's description names its clock and its bits, each a data pin
and the output that takes the data pin's level on the clock's rising edge
(``bits {D0 Q0 D1 Q1 D2 Q2 D3 Q3}`` for dff4_sc). The Liberty gets one ff
group per bit, a ``clock : true`` clock pin, a ``rising_edge`` arc from the
clock to each output and a ``setup_rising`` and a ``hold_rising`` group on each
data pin. Every bit is simulated in the same runs as the others and gets
tables of its own.

Each run starts with a clock pulse with 20 ps edges that stores a known level
in every bit, because a latch that holds has no defined DC state. The decks
of one corner are listed below.

.. list-table:: Decks of a flip-flop cell
   :header-rows: 1
   :widths: 22 78

   * - deck
     - what it measures
   * - clock to output
     - over the whole slew and load grid, every bit takes a 1 on one rising
       clock edge and a 0 on the next, with the data changing at least
       0.1 ns away from both edges: delay and transition of each output and
       the energy of both edges
   * - clock pin
     - a rising and a falling clock edge with every data pin held at 0 and
       then at 1: the clock pin's energy per edge (the mean of the two) and
       its capacitance at 96.6 ps
   * - data pins
     - every data pin rising and falling with the clock held low and then
       high: capacitance (mean, least and greatest) and energy, shared
       evenly by the data pins
   * - setup and hold
     - one deck each for setup and hold of a rising and a falling data edge,
       on a grid of 18.6, 174 and 640.8 ps on both the data and the clock,
       with 23.4 fF on every output
   * - leakage
     - the supply current in each of the 8 states of the clock, the data
       and the stored bit, the same in every bit, after 2 us of settling

Setup is the least time from the data edge's 50 % point to the clock edge's
50 % point at which the output still takes the new level with its
clock-to-output delay at most 10 % above its value with the data long
settled. Hold is the least time from the clock edge to a data edge after
which the output still takes the old level, within the same 10 %. A negative
hold lets the data leave before the clock edge. A bit works when its output
has crossed 50 % by the deadline and ends the run within 10 % of its rail.
Each search is a bisection of 10 steps inside its deck, run for every bit at
once, over a bracket from 0.2 ns plus half a ramp on the failing side to
0.4 ns plus half a ramp on the working side (half as wide again at the slow
corner). The table gets the working side, at most one step (0.6 to 1.7 ps)
beyond the limit. A search that ends within a step of either end of its
bracket has not seen both sides, and it stops the run, as does a reference
run whose output does not switch.

The clock pin's energy is that of a clock edge with the data held. An
output's energy is what its clock edge takes beyond that, less C V\ :sup:`2`
of each rising load, shared evenly by the outputs, so that OpenSTA adds the
two when an output toggles. Leakage in the energy windows is taken as the
supply current at the window's end, because floating stack nodes take some
100 ns to settle after the first pulse.

tests/tcl/clocked.test checks the flip-flop decks against hand calculations
on tests/cases/char/rflop, a flip-flop of ideal switches and sources: clock to
output against 0.693 RC and ln 4 RC, setup and hold against the RC response
of its master node to a ramp (15.2 ps for a rising and 70.1 ps for a falling
data edge, hold the same with the opposite sign), 2 fF of clock capacitance
and C V\ :sup:`2` = 14.4 fJ on a rising clock edge, none on a falling one.


Specification limits
====================

The locked limits file is the authority for every limit, and it can only be
tightened. The table gives it as it stands. A row holds on the
Magic-extracted netlists, at both corners of the locked file unless corners
are named. Stretch rows are printed by signoff and gate nothing. The variable
``$top`` names the shipped macro (fused_booth_slice_tg until the decoder study
decides) and ``$row`` its row array.

.. list-table:: Specification limits
   :header-rows: 1
   :widths: 22 24 16 8 12 18

   * - name
     - figure
     - limit
     - stretch
     - cell
     - corners
   * - function
     - function.mismatches
     - at most 0
     -
     - $top
     - both
   * - encoder_states
     - function.encoder_states
     - at least 28
     -
     - $top
     - both
   * - bit_spread
     - timing.bit_spread_ps
     - at most 8 ps
     -
     - $top
     - both
   * - bit_spread_stretch
     - timing.bit_spread_ps
     - at most 4 ps
     - yes
     - $top
     - both
   * - clk_to_pp_typ
     - timing.clk_to_pp_ps
     - at most 520 ps
     -
     - $top
     - typ_1p20V_25C
   * - clk_to_pp_slow
     - timing.clk_to_pp_ps
     - at most 760 ps
     -
     - $top
     - slow_1p08V_125C
   * - clk_to_pp_typ_stretch
     - timing.clk_to_pp_ps
     - at most 400 ps
     - yes
     - $top
     - typ_1p20V_25C
   * - dff4_skew
     - skew.dff4_skew_ps
     - at most 3 ps
     -
     - dff4_sc
     - both
   * - glitches
     - glitch.extra_crossings
     - at most 0
     -
     - $row
     - both
   * - glitch_cases
     - glitch.cases
     - at least 224
     -
     - $row
     - both
   * - neg_select_skew
     - glitch.neg_select_skew_ps
     - at most 10 ps
     - yes
     - $row
     - both
   * - energy
     - energy.fj_per_op
     - at most 1200 fJ
     -
     - $top
     - both
   * - energy_stretch
     - energy.fj_per_op
     - at most 800 fJ
     - yes
     - $top
     - both
   * - area
     - $top.area_um2
     - at most 2100 um2
     -
     - in the figure
     - both
   * - area_stretch
     - $top.area_um2
     - at most 1700 um2
     - yes
     - in the figure
     - both
   * - pitch_tg
     - ppdec_tg.width_um
     - exactly 5.76 um
     -
     - in the figure
     - both
   * - pitch_split
     - ppdec_split.width_um
     - exactly 5.76 um
     -
     - in the figure
     - both

.. list-table:: Figures
   :header-rows: 1
   :widths: 30 70

   * - figure
     - what it measures
   * - function.mismatches
     - PP and NEG bits of the extracted macro that are not within 10 % of the
       reference's rail at the sampling edge
   * - function.encoder_states
     - distinct (row, encoder state) pairs in the function sample, of which
       row 0 has 4 and each other row 8
   * - timing.bit_spread_ps
     - in each PP row, the slowest bit's clock-to-PP delay minus the fastest
       bit's
   * - timing.clk_to_pp_ps
     - the slowest bit, from the macro's CLK pin
   * - skew.dff4_skew_ps
     - slowest minus fastest CLK-to-Q of the four bits of the extracted
       dff4_sc with equal loads, for each edge
   * - glitch.extra_crossings
     - mid-rail crossings of PP outputs beyond those the reference expects,
       over every encoder input transition
   * - glitch.cases
     - (from-state, to-state, A pattern) cases run on the row array
   * - glitch.neg_select_skew_ps
     - arrival difference of NEG and the selected data at the decoder's XOR
   * - energy.fj_per_op
     - energy drawn from VDD per operation over the fixed operand sequence
   * - CELL.area_um2, CELL.width_um
     - the cell's area and width as drawn

Bench conditions
----------------

The benches use these conditions.

* Each PP and NEG output is loaded with 5 fF.
* Inputs are straight ramps of 40 ps (20 % to 80 %) at the typical corner and
  60 ps at the slow corner.
* The clock period is 2 ns.

The delay of a bit is the slowest CLK (50 %) to PP (50 %) delay over a fixed
list of operand transitions in which that bit switches. The list covers rising
and falling edges through the A path and through the B path, and includes
transitions of a[7]. A bit that misses the spread is printed by row, bit, edge
and the picoseconds over.

The glitch bench runs all 56 transitions of the three encoder inputs with A
held at each of 0x55, 0xAA, 0x00 and 0xFF, so that a[j] and a[j-1] differ in
both senses and are equal. It names the cases where NEG and the selected data
both change (001 to 100, 000 to 100, 011 to 111 and 010 to 101, for
example), because those glitch when the two arrive apart.

The energy bench runs 64 operations whose operands come from a generator with
a fixed seed, with each input bit toggling with probability one half. The
sequence is committed under tests/cases/.


Verification and sign-off
=========================

The project's sign-off is the verdict of the ``signoff`` command run on the
project's configuration (``signoff run signoff/fused_booth_slice.toml``). It
judges the drawn cells (drc, abutment, lvs, pex, lef, original and routed),
the models (logic, liberty and arcs), the specification rows above (spec), the
committed views against rebuilt ones (rebuilt) and the planted faults
(faults). Icarus Verilog runs the macro's structural Verilog over all 65536
operand pairs and checks each row and the product identity against a Tcl
reference of the equations above. Only a last line of SIGNOFF PASS is signed
off. What is not met yet
is listed with its reason in the pending list, which CI prints with the
verdict.


Encoder bench
=============

benches/boothenc_load.sp (written by benches/boothenc_load.tcl) walks the
three inputs through all 56 transitions of the eight encoder states, one state
a nanosecond, with the design load of each control (see `boothenc`_) on its
output. Each B input is driven as in the macro, through a stand-in for the
register's output stage: two inverters, the first of 0.74 um NMOS and
1.12 um PMOS and the second the size of the kit's sg13g2_dfrbpq_2 Q inverter
(1.48 um and 2.24 um, drawn in the deck as one device each where the kit uses
two fingers). Each B bit also has its real fan-out. B2I1 is B2IM1 of the row
above and B2IM1 is B2I1 of the row below, so both drive a second boothenc
over one row pitch of Metal2 (3.78 um, 2.54 ohm/um and 0.169 fF/um from the
ORFS platform's setRC.tcl), while B2I drives this encoder alone. The deck
holds three copies of the whole set-up: one with the three sources aligned,
one with B2I1 20 ps ahead of B2I and B2IM1 20 ps behind it, and one the other
way round. Even the aligned copy has the odd bits 15 to 20 ps late at the
pins (20 to 30 ps at slow_1p08V_125C), because they carry two encoders.

The post-processing (benches/boothenc_load_post.tcl) reports, from the aligned
copy, every output's level at the end of each state and its arrival after
each transition, from the B pin's 50 % point to the output's 50 % point. Over
all three copies it reports the longest time within a state during which Z
and ZB are both above 50 % of vdd (zz_overlap_ps), which turns on the
decoder's 2X path and its ZB pull-down together, and the largest excursion
of an output that should hold, in % of vdd from its rail
(hold_excursion_pct), with the copy, transition and output that set each.
Mid-rail crossings beyond the expected ones are counted per copy. The figures
below come from the encoder bench in `make signoff` on the 44-site drawing
with its B pins lengthened for the router (Magic-extracted netlist), and the
full output of both corners is kept in doc/reports/.

.. list-table:: boothenc under its design load, driven through the register
   stand-ins
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst level at the end of a state, % of vdd from the rail
     - 0.01
     - 12.11 (ZB after 011 to 000)
   * - NEG arrival, ps
     - 219 to 243
     - 357 to 391
   * - NEGB arrival, ps
     - 271 to 314
     - 441 to 505
   * - X arrival, ps
     - 161 to 339
     - 259 to 544
   * - XB arrival, ps
     - 188 to 390
     - 305 to 634
   * - Z arrival, ps
     - 127 to 370
     - 204 to 594
   * - ZB arrival, ps
     - 167 to 408
     - 269 to 661
   * - worst NEG against X, XB, Z or ZB, ps
     - 151.5
     - 250.2
   * - slowest arrival (encoder.slowest_ps, ZB after 011 to 000), ps
     - 408.3
     - 660.6
   * - longest Z and ZB overlap, ps (B2I1 ahead, 000 to 011)
     - 204.3
     - 330.0
   * - largest excursion of a holding output, % of vdd (Z, B2I1 ahead, 000
       to 111)
     - 73.6
     - 66.9
   * - extra mid-rail crossings, aligned / ahead / behind
     - 2 / 2 / 0
     - 2 / 2 / 0

The slowest path is the one into state 000 from 011, where both B2I and
B2IM1 fall: r rises through the NOR's two series PMOS into about 9 fF of
wiring, zi then falls through b1n and r in series, and only then does ZB
rise. At slow_1p08V_125C ZB is still 12.1 % from VDD at the end of that 1 ns
state, and XB 10.7 % from its rail at the end of one state 001, the two
level misses of the run (row encoder_levels). The stand-in
itself takes 80 to 105 ps at typ_1p20V_25C and about 150 ps at
slow_1p08V_125C from its source to the pin, which the arrivals above leave
out.

Z leads ZB when a row leaves 000 or 111. zbi falls one stage after the first
B pin moves, while zi rises only after r or b1n, so for up to 204 ps (typ)
both Z and ZB are high. The aligned copy also glitches on 000 to 111: the
odd bits reach their pins later than B2I, the encoder passes briefly through
a non-neutral state, and Z rises to 55.1 % of vdd before it falls back. With
B2I1 ahead of the others Z reaches 73.6 %. Whether ppdec_tg passes these
overlaps and pulses to PP is the glitch bench's question on the row array
(design review R3-5 and R5-1).

NEG arrives before most selects. Every select change that passes through t,
r or b1n comes two gates after the pins, while a select change driven by a
pin directly comes one gate after it, so the selects of one transition
spread by up to 216 ps among themselves (000 to 101, typ_1p20V_25C; 357 ps at
slow_1p08V_125C). NEG is set near the early side of
that spread by the size of b1s. NEG and the selects arrive more than 10 ps
apart in all 20 transitions where both switch, at both corners, and these are
listed as misses of the glitch row in the pending list (design review DR-16
and R5-2).

The bench's slowest arrival, over every output and transition, is the figure
``encoder.slowest_ps``. Our own configuration bounds it with the encoder
budget of R3-1, 150 ps at typ_1p20V_25C (row encoder_slowest_typ) and 250 ps
at slow_1p08V_125C (row encoder_slowest_slow), and the post-processing prints
the transition and output that set it. Both rows are missed, and the budget
cannot be met by any encoder in front of these drivers. benches/encoder_floor.sp
drives the X load (61.5 fF) from the same stand-in through one, two and three
inverting stages that end in boothenc's two-finger driver:

.. list-table:: Floor of the encoder's delay, B pin to output, fall / rise,
   ps (benches/encoder_floor.sp)
   :header-rows: 1

   * - path
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - the driver alone on the pin
     - 81.8 / 104.1
     - 131.8 / 165.2
   * - an inverter, then the driver
     - 147.3 / 161.5
     - 232.1 / 257.3
   * - two inverters, then the driver
     - 174.5 / 193.6
     - 279.1 / 306.5

X = b(2i) XOR b(2i-1) needs at least one gate ahead of the inverting stage
that feeds the driver when the encoder sees only the true B bits, so every
select passes at least three stages, and the three-stage floor is already
over the budget at both corners. A wider driver does not help within the
width, because six outputs of two fingers already take 12 of the 37 gate
columns. The present circuit is about 210 ps (typ) above that floor, from its
gate loads and its 57 fF of wiring. The one-stage figure agrees within 3 %
with the kit's sg13g2_inv_2 Liberty table scaled to the driver's width
(81.4 ps at the 28 ps pin slew, interpolated linearly in the table).

The clock-to-PP rows (520 ps and 760 ps) were split with 150 ps and 250 ps
for the encoder. With the encoder at 408 ps and 660 ps they cannot be met,
and the slow row binds, since the paths here slow down by about 1.6 from
typ_1p20V_25C to slow_1p08V_125C against the rows' 1.46 (design review DR-26
and R5-3). The remedy is still open after dff4_sc (step 5), and the
second review of this change recommends that the register hold the encoded
controls instead of B, with matched true and complement outputs, so that the
encoder's delay moves ahead of the clock edge.

benches/clk_to_pp_path.sp measures both arrangements from a clock stand-in
(two sg13g2_inv_4) to PP on one bench, with kit sg13g2_dfrbpq_2 flip-flops
standing in for dff4_sc, each control loaded by eight lumped ppdec_tg pins
and one real ppdec_tg bit into 5 fF, and no wiring. In A the B bits are
registered ahead of boothenc, as planned; in B boothenc sits ahead of six
flip-flops whose Q outputs drive the controls.

.. list-table:: Clock to PP, ps, schematics (benches/clk_to_pp_path.sp)
   :header-rows: 1

   * - encoder transition
     - A, typ
     - B, typ
     - A, slow
     - B, slow
   * - 011 to 000
     - 726.3
     - 490.4
     - 1159.2
     - 780.8
   * - 000 to 011
     - 670.8
     - 483.3
     - 1071.6
     - 777.3
   * - 000 to 101
     - 577.9
     - 418.2
     - 921.8
     - 666.7
   * - 101 to 000
     - 594.8
     - 396.3
     - 940.9
     - 633.7
   * - 000 to 100
     - 585.0
     - 414.8
     - 932.6
     - 661.0
   * - 100 to 000
     - 593.9
     - 396.3
     - 939.8
     - 633.6

A misses both rows by 150 to 400 ps. B meets 520 ps at typ_1p20V_25C and
misses 760 ps at slow_1p08V_125C by 17 to 21 ps, on the two transitions
through Z and ZB, where the decoder takes 304 to 338 ps (slow) from its last
control to PP against 80 to 205 ps for the others. The clock stand-in is
loaded by three or six flip-flops only, so its figures are optimistic, and
setup at the flip-flops was not checked. Only these six transitions ran.

The post-processing is tested in tests/tcl/boothenc_load_post.test against
waveforms whose crossings are known by construction: a 100 ps shift between
input and output ramps must read as exactly 100.0 ps, levels of 9.5 and
10.5 % from a rail must fall on either side of the limit, Z lagging ZB by
30 ps must give exactly 30.0 ps of overlap, and only on transitions into 000
or 111, and a 0.3 V bump on a holding output must read as 25.00 %.


Register skew bench
===================

The dff4_skew row is measured by the skew bench, benches/dff4_skew.sp, on
the extracted dff4_sc. benches/dff4_skew.tcl writes the deck (``make
benches``) and benches/dff4_skew_post.tcl reads its waveforms.

Each Q of dff4_sc drives the A line of its column and the AM line of the
next column, and both lines run through the four PP rows. The bench
therefore loads every Q with eight ppdec_tg inputs at the A pin capacitance
of the typical Liberty (15.09 fF each, 120.68 fF in all) and two Metal2
lines of 4 x 3.78 = 15.12 um at 0.2055 fF/um (6.21 fF), 126.90 fF on each of
the four outputs. The Metal2 figure comes from Magic's extraction with the
kit's rules of a 0.20 um line beside a second one on the 0.48 um data pitch,
0.629 fF to substrate and 2.479 fF to the neighbour, and the bench counts
the neighbour to ground. Each pin's own Metal2 is already inside its Liberty
capacitance, so the lines count about 5.9 fF twice, and the load is heavier
than the macro's in every encoder state, because at most four of a line's
eight decoder pins conduct at once. The coupling between a column's A and
AM lines, which carry neighbouring bits, is left out here and is design
review DR-28.

CLK has the bench conditions' ramps and a 2 ns period, and D moves 500 ps
after each rising edge. The bench captures 21 patterns: 0000, then 1111 and
0000, 0101 and 1010, 0011 and 1100, and each single bit against the other
three, each pattern to its complement and back. Every bit rises and falls
with all four alike and against each neighbour. The post-processing takes
CLK 50 % to Q 50 % of every bit at every edge. The skew of an edge is the
slowest minus the fastest bit among those whose Q moves the same way, so a
rise is never set against a fall, and dff4_skew_ps is the worst edge of
either sense. It prints the edge and the two bits that set each worst.

.. list-table:: Skew bench on the extracted dff4_sc (signoff sim skew at each
   corner), ps
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - dff4_skew_ps
     - 1.05
     - 1.69
   * - worst rising edge
     - 0.76 (0000 to 1111, Q2 against Q3)
     - 1.40 (0010 to 1101, Q0 against Q3)
   * - worst falling edge
     - 1.05 (1110 to 0001, Q1 against Q3)
     - 1.69 (1110 to 0001, Q1 against Q3)
   * - slowest CLK-to-Q, rise and fall
     - 366.8 and 350.4
     - 586.6 and 569.2

With the planted fault dff4_own_inverter, bit 3 has its own clock pair, which
drives one bit instead of four, and the bench gives 36.6 ps at
typ_1p20V_25C (Q3 falls 304.5 ps after CLK against Q2's 341.1 ps), so the
row fails on it.
