=============
Design review
=============

The findings below come from two reviews of the fused-booth-slice architecture
and from drawing the first cells. In the first review three readers worked
from the requirements, the plan, the tool facts and signoff's help, one looking
at ordinary operation, one at limits, errors and mode changes, and one at
budgets. They worked by reading and estimating, and nothing was simulated.
Their serious faults are DR-1 to DR-10, merged where two readers found the
same one, and their three minor points follow as M-1 to M-3. A second review
of the plan, also by reading, raised R2-1 and R2-2. DR-11 to DR-14 were found
while drawing the first cells, from signoff's drc and abutment reports, and
DR-15 and DR-16 from the encoder bench, DR-17 and DR-18 from the
characteriser's first runs, DR-19 from signoff's abutment check with more kit
cells, DR-20 and DR-21 from the first study of ppdec_tg, DR-22 and DR-23 from
its first drawing, DR-24 from boothenc under its measured load, DR-25 from
the first routed block, and DR-26 and DR-27 from the encoder's redesign and
the block routed with it, DR-28 from the first runs of the register's
skew bench, DR-29 from the block routed with the register, and DR-30 from
a study of the landed cells' loads, arcs and assembled rows. R3-1 to
R3-9 come from a third review, of the specification's changes to the plan,
by a reader who saw only the plan, the locked limits and the specification
and who worked by reading and
estimating. R4-1 to R4-12 come from a fourth review, of the Metal4 PP lines
and the substrate ties of DR-22 and DR-23, by a reader who saw only the plan,
the locked limits and the two changes and who also worked by reading and
estimating. R5-1 to R5-6 come from a fifth review, of the encoder's
redesign and its bench, by a reader who saw only the plan, the locked limits,
the new schematic and a note of the change with its first schematic figures,
and who also ran small ngspice benches of their own, with a decoder bit built
from the plan's description. R6-1 to R6-8 come from a sixth review, of the
register step (dff4_sc, its characterisation and skew bench, the register
rows and the block rule of DR-29), by a reader who saw only the plan, the
locked limits, the schematic and a note of the change, and who ran ngspice
benches of their own on the schematic. Steps are those of the order of work
in the fused-booth-slice architecture.

.. list-table:: Findings
   :header-rows: 1
   :widths: 7 8 32 28 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
   * - DR-1
     - high
     - At slow_1p08V_125C the non-full-swing XOR gives a 1 on X of only about
       0.5 to 0.6 V. Both pass gates of a decoder mux are then partly on and
       fight when a[j] and a[j-1] differ, and boothenc misses the 10 % of
       rail that signoff's logic check asks for.
     - boothenc restores X to full swing with inverters sized for the row.
       Only xor_nfs states reduced output levels, relative to vdd.
     - signoff logic on boothenc at both corners, and
       benches/boothenc_load.sp under signoff sim at slow_1p08V_125C
   * - DR-2
     - high
     - In the change from 001 to 100 with a[j] = 0 and a[j-1] = 1, PP is 0
       before and after, but NEG arrives an XOR and an inverter ahead of the
       selected data and PP pulses high for 30 to 80 ps. The changes between
       000 and 100, 011 to 111, 010 to 101 and 110 to 001 behave the same.
     - NEG passes through as many stages as X and Z, with the same drive. A
       stretch row bounds the arrival difference of NEG and the selected data.
     - the glitches and neg_select_skew rows of signoff spec on the row
       arrays, whose glitch bench names these cases (step 9, the row arrays)
   * - DR-3
     - high
     - A static flip-flop bit needs 18 to 20 sites rather than the 12 of a
       decoder pitch. Register rows grow to about 80 um and the macro to
       about 1800 to 2100 um2, over the 1600 um2 of the first plan.
     - The register bit has its own width, fixed from a trial bit, and Q
       outputs jog to their columns on Metal3. The area limit is 2100 um2.
       The trial bit came out at 14 sites (6.72 um), because dff4_sc pays
       the p-diffusion margin to the side edges once for all four bits, and
       dff4_sc at 66 sites.
     - the trial bit (specification, dff4_sc) and the floorplan sum; the
       area row of signoff spec from step 10
   * - DR-4
     - medium
     - Q[7] drives three lines and 12 decoder inputs against two lines and 8
       for the other bits. On the A path bits 7 and 8 are then 17 to 32 ps
       slower at typical, which breaks the bit spread if the A path is the
       slower one.
     - Every A register output carries the same load. A 17th flip-flop
       holds a copy of a[7] and drives column 8's A line (R2-2).
     - the spread bench, which includes transitions of a[7] and prints the
       A-path delay of each bit (step 11)
   * - DR-5
     - medium
     - dff4_sc is redrawn and re-characterised and its Liberty recommitted,
       while its Verilog specify block and datasheet keep the old values.
       rebuilt compared only LEF and Liberty, and liberty only checks that
       specify values lie within the tables' range, so CI would pass.
     - One Verilog file per cell, with its specify block generated from the
       committed Liberty, and [[rebuilt]] entries for the Verilog files and
       the datasheets.
     - signoff rebuilt on every CI run
   * - DR-6
     - high
     - signoff's routed check is needed from the first row cell, but the
       first plan routed libtest late. The ORFS ihp-sg13g2 platform puts
       Metal2 tracks at x = 0.42n and Metal3 tracks at y = 0.48n, off our
       pins, and its tap script places no taps, so tapless cells break LU.a
       and LU.b. Found late, either would change every cell.
     - libtest is routed right after the first central cells, with
       MAKE_TRACKS matching the template and a TAPCELL_TCL that places our
       tap and endcap. Each row cell joins libtest when it lands.
     - signoff routed from step 4 on
   * - DR-7
     - high
     - CI must end within 60 minutes, possibly on 2 cores. With 30 of 45
       minutes parallel, 2 cores would take about 135 minutes. A glitch bench
       on the flat extracted macro (about 1200 transistors) would take one to
       two hours per corner.
     - CI is held to 60 minutes with two workers. The characteriser runs all
       grid points of an arc in one ngspice process with its searches inside
       the deck. The glitch bench runs on the extracted row array, and the
       rival decoder variant stays out of CI.
     - every issue reports the minutes of ``taskset -c 0,1 bash .ci/run``
       beside the all-core time
   * - DR-8
     - medium
     - An energy limit of 700 fJ was below the estimate of about 1.1 pJ, of
       which the clocks of 16 flip-flops take about 370 fJ. With no stated
       activity a constant operand sequence would measure only the clock.
     - The sequence is 64 operations from a fixed-seed generator with toggle
       probability one half, committed. The limit is 1200 fJ.
     - the energy row of signoff spec (step 11, the energy bench), with a
       hand estimate of the clock share at that step
   * - DR-9
     - high
     - Clock-to-PP limits of 320 ps typical and 560 ps slow were below the
       sum of the stages (clkspine, CLK-to-Q, encoder and decoder, about 430
       to 600 ps), and their ratio disagreed with the kit's slow-to-typical
       ratio of about 1.45.
     - 520 ps typical and 760 ps slow, with a 400 ps stretch, measured from
       the macro's CLK pin.
     - the clk_to_pp rows of signoff spec (step 11) and the decoder study
       against the stdcell reference (step 12)
   * - DR-10
     - medium
     - Steps of the first plan held two to three issues each, and boothenc's
       drivers were to be sized before any decoder existed.
     - Fourteen steps of about three hours. boothenc is sized for a stated
       design load of nine decoder inputs and 60 um of Metal3 per control.
     - the order of work, and benches/boothenc_load.sp under signoff sim,
       whose load comes from ppdec_tg's Liberty since step 3 (DR-24)
   * - M-1
     - minor
     - If the mux node of ppdec is forced to 0 while the AM path is gated by
       XB alone, the two fight when a[j-1] = 1 in states 000 and 111.
     - The AM path is gated by 2X (XB and Z).
     - signoff logic on ppdec_tg (step 3) and ppdec_split (step 8) at both
       corners, and the exhaustive function test (step 10)
   * - M-2
     - minor
     - The block with the macro is timed at three corners by default and
       cannot be timed without the macro's fast-corner Liberty.
     - The fast corner comes before the block.
     - step 13, the fast corner, ahead of step 14, blocks/booth_mul8
   * - M-3
     - minor
     - A [[fault]] that patches a Tcl script shows nothing if the GDS is not
       regenerated from the patched script.
     - Every [[fault]] has a build that regenerates what its patch touches.
     - the faults check of signoff
   * - DR-11
     - high
     - The plan's pSD band (y = 1.76 to 3.60 um, 0.07 um past both edges)
       cannot be drawn. Magic derives pSD from the drawn p-diffusion, and
       NW.c keeps p-diffusion at y = 2.06 um or above, so a source or drain
       at a side edge reaches down to y = 1.88 um at best. Any other edge
       height would leave a notch under 0.31 um (pSD.b) against a kit
       neighbour.
     - The pSD rule in the section "Change of the pSD rule" of the
       fused_booth_slice specification. pSD stays within the band's heights
       and at least 0.38 um inside the side edges, and the tap's ties are
       full-width strips under the rails.
     - signoff drc and abutment on tap and boothenc, where abutment pairs
       them with each other and with three kit cells in every flip
   * - R2-1
     - medium
     - The characteriser keeps only the slowest side state of an arc, so a
       hold check on the macro's outputs at the fast corner uses the slow
       encoder path and is optimistic when only A changes. With a 280 ps
       encoder path, a 180 ps A path and a capture register clocked 200 ps
       later that needs 20 ps of hold, it shows +60 ps where the A path gives
       -40 ps.
     - The fastest side state of each arc is written as its own timing group
       with its ``when``, so that OpenSTA takes the earliest for hold. The
       characteriser does this from step 2 on: the state is the one with the
       least sum of rise and fall delay at 96.6 ps and 23.4 fF, and its group
       carries that state's full tables.
     - tests/tcl/char.test (early-1, early-2) and signoff arcs, which
       simulates every group at its ``when``. The hold corner is still open
       until the fast corner's Liberty (step 13).
   * - R2-2
     - high
     - Q[7] feeds the A line of column 7 and both inputs of bit 8 (three
       lines and 12 decoder inputs against two lines and 8), so the plan's
       ninth register bit is always needed. That makes 17 flip-flops, while
       four dff4_sc hold 16 and clkspine drives four. A fifth dff4_sc needs a
       third register row, and with seven rows the 2100 um2 limit allows a
       width of about 79.4 um.
     - Decided with dff4_sc. The 17th flip-flop is bit 0 of a fifth
       dff4_sc on a fifth balanced clkspine output, and drives column 8's A
       line. The trial bit came out at 14 sites and dff4_sc at 66, so three
       register rows of at most 162 sites and four PP rows make 2057.5 um2
       (the specification's floorplan sum). Two register rows (1763.6 um2)
       leave no room for matched A buffers, and a one-bit flip-flop with a
       clock pair of its own would differ from the shared-pair bits by up to
       36.6 ps (the dff4_own_inverter fault on the skew bench). The copy's
       lighter load (four inputs and one line) is matched with the macro.
     - the specification's floorplan sum; the area row of signoff spec
       (step 10); the matched-delay bench prints the A path of each bit
       (step 11)
   * - DR-12
     - high
     - With n-diffusion from y = 0.38 um, signoff's abutment check put kit
       cells in the mirrored row below. The pSD of their rail tie reaches
       y = 0.18 um, 0.20 um from our NMOS gates (pSD.j asks 0.30 um), and our
       poly ends came 0.05 um from the tie's Activ (Gat.d asks 0.07 um).
     - n-diffusion starts at y = 0.48 um (template, n-diffusion row of the
       pSD and NMOS placement table), leaving 0.90 um for an NMOS finger.
     - signoff abutment on boothenc and tap
   * - DR-13
     - medium
     - boothenc's first B pin sat on data track 0, and its via to Metal3
       came 0.095 um from the left edge. Abutted to the output pin of
       another boothenc (0.12 um inside its right edge) it broke M3.b.
     - No metal but the rails within 0.12 um of a side edge (template, data
       tracks). boothenc's pins use data tracks 1 to 3.
     - signoff abutment on boothenc
   * - DR-14
     - medium
     - boothenc's own routing (a Metal2 riser from each contact or gate to
       its net's Metal3 track) needs 0.41 um between risers, so the router
       widens every source/drain slot whose risers would crowd a gate's.
       The cell comes out at 78 sites (37.44 um), which keeps LU.a (20 um)
       only because taps stand at both sides, and misses the plan's aim of
       every device within about 12 um of a tap. It also leaves no Metal2
       track free over the encoder column.
     - Fixed. boothenc is placed column by column in its script at 44
       sites (21.12 um): the two
       stage-2 gates of each pair share gate columns, stage 1 and 2 have one
       contact per source or drain so that Metal1 lanes run along the rows,
       and Metal2 and Metal3 carry the rest. Every device is within 10.6 um
       of a side edge, so within 12 um of a tap when taps stand at both
       sides. The generic row router (tech/rows.tcl) was no longer used and
       was removed. No Metal2 track is free over the encoder column, so the
       through-lines stay on Metal4.
     - signoff drc, lvs, lef (21.12 by 3.78 um) and abutment on every CI
       run
   * - DR-15
     - high
     - boothenc under its design load on the extracted netlist takes up to
       372 ps at typ_1p20V_25C and 608 ps at slow_1p08V_125C (Z falling into
       state 000), against the 90 to 140 ps that DR-9's stage sum allowed.
       With clock-to-Q and the decoder added, the clock-to-PP rows (520 and
       760 ps) cannot be met. The pass-transistor XOR brings a falling
       output only to about 0.5 V before its restore pair finishes it, and
       each stage then takes 60 to 90 ps into its load.
     - Redesigned, not met. boothenc is now static CMOS in three stages
       (NAND2, NOR2 and inverters of the pins, one AOI or OAI gate per
       select, two-finger drivers). On the bench driven through register
       stand-ins (R3-1) the old circuit's schematic took 445 ps (typ) and
       688 ps (slow), the new one's 320 ps and 505 ps, and the new drawing
       408 ps and 660 ps extracted. The budget of R3-1 is below what any
       encoder can reach in front of these drivers (DR-26).
     - encoder bench, rows encoder_slowest_typ and encoder_slowest_slow,
       both listed as misses; benches/encoder_floor.sp
   * - DR-16
     - high
     - NEG arrives 144 ps (typical) and 239 ps (slow) apart from the selects
       in the worst of the 20 transitions where both switch, and NEG's own
       arrival moves by about 100 ps with the other inputs. At the decoder's
       XOR this is the DR-2 glitch.
     - Not met. In the new encoder NEG's arrival moves by only 24 ps (typ)
       over all transitions, but the selects of one transition spread by up
       to 216 ps among themselves, because a change that passes t, r or b1n
       comes a gate later than one driven by a pin. b1s sets NEG near the
       early side of that spread, and the worst NEG-to-select skew is
       151.5 ps (typ) and 250.2 ps (slow). See R5-2 for the remedy.
     - encoder bench, stretch row encoder_neg_select_skew; pending row
       project:glitch:encoder_skew
   * - R3-1
     - high
     - The encoder bench drives B2I1, B2I and B2IM1 from ideal sources, but in
       the macro a dff4_sc output drives the pass-transistor XOR's output
       node and part of boothenc's wiring. The odd B bits also feed two
       encoders (B2I1 of row i is B2IM1 of row i+1) and the even bits one,
       so the B register's loads differ.
     - Partly fixed. The encoder bench drives each B pin through a stand-in
       of the register's output stage (an inverter of 0.74 and 1.12 um, then
       one of sg13g2_dfrbpq_2's Q inverter, 1.48 and 2.24 um) with each
       bit's real fan-out (a second boothenc over 3.78 um of Metal2 on the
       odd bits). The odd bits then reach their pins 15 to 20 ps (typ) after
       B2I. The extracted dff4_sc replaces the stand-in once R5-3 has decided
       whether the register drives the encoder at all. The
       budget of about 150 ps typical and 250 ps slow cannot be met (DR-26).
     - encoder bench; rows encoder_slowest_typ and encoder_slowest_slow
       (both listed as misses), and the clock-to-PP rows
   * - R3-2
     - high
     - Bit 0 never switches through the AM path (a[-1] = 0), which is gated
       by the slowest control, Z. Its slowest delay is therefore shorter than
       the other bits' by at least the Z lag (about 30 ps typical and 60 ps
       slow, estimated from the encoder bench), against the 8 ps spread.
     - The six controls' latest arrivals must agree within a few ps, and the
       decoder's A and AM paths must be equal in delay. Both become figures
       of the encoder and row benches.
     - steps 3, 9 and 11 (ppdec_tg, the row array and the spread bench)
   * - R3-3
     - high
     - A PP row with boothenc at 78 sites is about 93 um long, and six rows
       of 3.78 um make about 2100 um2 before any margin, so the area row
       cannot be met. A fifth dff4_sc for the A-register copy would need a
       seventh row (about 2480 um2).
     - boothenc is 44 sites (DR-14), so a PP row is endcap, 44, tap, 48,
       tap, 48, tap, 12 and endcap sites, 162 with 2-site endcaps. With the
       66-site dff4_sc, three register rows and four PP rows make 2057.5 um2
       (R2-2 and the specification's floorplan sum). The area row is
       measured on the macro (step 10).
     - the area row of signoff spec (step 10)
   * - R3-4
     - high
     - The data pins at x = 0.24 + 0.48k lay halfway between the tech LEF's
       Metal2 tracks (x = 0.48k), so each blocked two tracks and could only
       be reached off grid in a block routed on the kit's tracks.
     - Fixed: data pins on x = 0.48k (specification, template and data
       tracks). libtest will route on the kit's own tracks.
     - signoff lef and abutment on boothenc; step 4 (libtest)
   * - R3-5
     - medium
     - The encoder bench applies the three inputs as simultaneous ramps, but
       in the macro the B bits arrive tens of ps apart, and X has 16
       transitions in which both its inputs switch while it holds. Z (from
       the NOR) can also lag ZB (from the NAND) by up to about 65 ps at
       typical, so on entering a neutral state from 2X the decoder's ZB
       pull-down and its XB-and-Z path can be on together. The plan's list of
       NEG-and-data cases also names 010 to 101, where no select changes.
     - Figures added. The bench runs an aligned copy and two copies with
       B2I1 and B2IM1 20 ps either side of B2I, and reports the longest Z-ZB
       overlap and the largest excursion of a holding output. In the new
       encoder Z leads ZB when a row leaves 000 or 111, for up to 204 ps
       (typ) and 330 ps (slow), and Z pulses to 55 % of vdd on 000 to 111
       in the aligned copy (73 % with B2I1 ahead), because the odd bits
       reach their pins late. Whether the decoder passes this to PP is
       decided on the row array (R5-1).
     - encoder bench (zz_overlap_ps, hold_excursion_pct, glitch counts per
       copy); the glitch bench at step 9
   * - R3-6
     - medium
     - A ``when`` on the macro's pins cannot name the side state of its
       CLK-to-PP arcs, which depends on stored operands, and NEG's arrival
       moves by 100 ps with the other inputs, which no static side state
       captures.
     - Cells with side-state arcs carry ``when`` on their own inputs only.
       The macro's Liberty gives the pointwise maximum over all side states
       and simultaneous switching for setup, and the pointwise minimum for
       hold in an early library that OpenSTA reads with -min.
     - steps 2, 10 and 13
   * - R3-7
     - medium
     - The macro's NEG output hangs on the row's NEG control net, which adds
       about a fifth to its load (5 fF and the line to the top edge) and
       makes NEG's timing depend on the user's load.
     - A separate driver for the NEG output pin, decided with the macro.
     - step 10
   * - R3-8
     - medium
     - With boothenc using Metal2 and Metal3 across its width, the NEG pins,
       the B drops from Metal4 (Via3 and Via2 landing pads) and any power
       strap have no reserved place over the encoder column, and the
       specification's free tracks 7 and 8 do not hold in boothenc.
     - Decided with the macro floorplan: NEG and B pins on Metal4 with the
       via stack inside boothenc, a stated set of boothenc's Metal3 tracks,
       and Metal5 power straps over the rails with stacks in tap and endcap.
     - steps 4 and 10
   * - R3-9
     - low
     - The widest tapless cells (boothenc now, dff4_sc later) hold LU.a
       only because a tap stands at each side, and the energy limit (1200 fJ)
       had little margin by a rough estimate of about 1.1 pJ. That estimate
       is already exceeded: the landed cells assembled as the four rows miss
       the energy row at both corners.
     - Open: ties under the rails inside leaf cells would remove the tap
       cells and the latch-up margin problem, at the cost of the template's
       tapless rule. Energy is measured on the row array first.
     - signoff drc (row cells between taps); step 11 (energy bench)
   * - DR-17
     - medium
     - boothenc's B inputs present 26.8 fF (B2IM1), 41.8 fF (B2I1) and
       48.2 fF (B2I) at typ_1p20V_25C, about ten to seventeen times the
       2.9 fF of the kit's inv_1, because each input drives the output node
       of a pass-transistor XOR through its pass devices. An odd B bit
       feeds two encoders, so its register bit drives close to 100 fF
       before any wiring. Found by the characteriser's first run.
     - Fixed by the new encoder, whose B inputs are gates only. The Liberty
       at typ_1p20V_25C gives 15.6 fF (B2I1), 16.9 fF (B2I) and 18.8 fF
       (B2IM1), so an odd B bit with its two encoders carries 34.4 fF before
       wiring. dff4_sc's Q driver (1.80 and 2.48 um) drives it, and its
       Liberty gives CLK-to-Q up to 180 fF.
     - signoff arcs (pin capacitance, charge over swing, within a factor of
       1.35); the capacitance table of boothenc's datasheet
   * - DR-18
     - low
     - The characteriser ran with ngspice's default truncation tolerance at
       first, and its output transitions at 1 fF came out 2.5 ps (about 9 %)
       above signoff's own simulation, which failed three slew items of
       signoff arcs.
     - The decks use ``trtol=0.15`` with ``method=gear`` and
       ``reltol=1e-3``, after which every item of signoff arcs passes.
     - signoff arcs on every CI run
   * - DR-19
     - high
     - The kit's sg13g2_decap_4 draws pSD 0.16 um past its left edge. With it
       on boothenc's right, boothenc's pSD ended 0.245 um away, under pSD.b
       (0.31 um). The flow fills rows with fill and decap cells and places
       tie and antenna cells, so a block could fail the kit's DRC beside any
       of our cells. signoff's abutment check sampled only three kit cells.
     - pSD now stays 0.47 um inside the side edges (p-diffusion 0.65 um), and
       ``library.abuts`` names the kit's fill_1, fill_2, fill_4, fill_8,
       decap_4, decap_8, tiehi, tielo, antennanp, inv_1, nand2_1 and
       dfrbpq_1. boothenc grew from 78 to 79 sites.
     - signoff abutment with those cells in every flip, on every CI run
   * - DR-20
     - high
     - ppdec_tg cannot be drawn at 12 sites with every gate running through
       both rows. Its 15 devices need 8 gate columns, and the NMOS and PMOS
       chains of the transmission-gate XOR cross (NEGB's NMOS connects mb
       and its PMOS m), so aligned columns force two diffusion breaks in
       each row. An exhaustive search over the 8! column orders and every
       device orientation, with the template's spacings (0.38 um contacted,
       0.18 um uncontacted, 0.89 um a break, 0.65 um p-diffusion and 0.20 um
       n-diffusion clearance to the side edges) and k split as below, gives
       at least 6.48 um against the pitch's 5.76 um. The search was a short
       script run once and is not kept. With separate NMOS and PMOS gate
       orders the rows need 5.09 um and 5.48 um, but the
       split gates then need their own poly contacts in the channel, one
       row of them above the other, which leaves no Metal1 lane there.
     - Fixed with DR-22: the drawing splits most gate columns, with two
       rows of poly contacts between the device rows, k is split into an
       NMOS node and a PMOS node (the two halves of the 2X path in
       parallel, equivalent in function), and the PP lines leave Metal2.
     - signoff drc and lvs of ppdec_tg; verify/pitch.tcl
   * - DR-21
     - medium
     - ppdec_tg's A and AM inputs present 17.7 and 18.2 fF (typ_1p20V_25C,
       schematic), because each drives the mux node, the 2X path and the
       XOR through pass gates. With eight decoder inputs on an A line, each
       A register output would drive about 140 fF before wiring if all eight
       pass gates conducted, and at most four ever do. The kit's mux2_1
       input presents 2.8 fF. Found by the sizing bench
       benches/ppdec_tg_sizing.sp, whose delays at 5 fF (A to PP 153.7 ps
       against 232.6 ps for mux2_1 into xor2_1, typ_1p20V_25C) leave out
       the driver of that load.
     - Open: the register's output drive (step 5, R2-2) and the decoder
       study (step 12) take this load.
     - benches/ppdec_tg_sizing.sp (input capacitance, charge over swing)
   * - DR-22
     - high
     - ppdec_tg cannot be wired at 12 sites while four Metal2 tracks of its
       column stay free for the PP lines of the rows below. A first drawing
       placed both device rows with k and mb split into their NMOS and PMOS
       halves, but with 1.24 um PMOS over 0.90 um NMOS the channel holds one
       row of poly contacts, most gate columns of a transmission-gate cell
       need two, and the mux's gate contacts and their Metal2 drops needed
       about six runs between the A and AM pins where three fit.
     - The PP lines pass over the decoders on Metal4 (specification, Data
       tracks), the decoder keeps only its A and AM pins on the column's
       Metal2 lines, t2p and t3p go from 1.24 to 1.00 um so that two rows
       of poly contacts fit in the channel, and mb is split into the two
       halves of a clocked inverter. ppdec_tg is now drawn at 12 sites.
     - signoff drc, lvs, pex, lef, abutment, logic, liberty and arcs of
       ppdec_tg; verify/pitch.tcl on its LEF, while the pitch_tg row waits
       on signoff's bounding-box width (pending, tool)
   * - DR-23
     - high
     - The kit's sg13g2_fill_1 draws a 0.62 by 0.36 um piece of pSD under
       VSS (0.22 um2, under pSD.k's 0.25 um2) that is legal only when it
       merges with a neighbour's. Between two of our cells, which drew no
       pSD under VSS, it fails. Found by signoff's abutment check once
       ppdec_tg joined the library, whose sample then placed fill_1 there.
       Magic's tech file derives pSD from diffusion only, so a bare pSD
       strip cannot be drawn.
     - Every cell now has substrate ties under VSS (p+ diffusion with a
       contact in every site), whose pSD merges with the kit's. The NMOS of
       every cell are then within LU.b's 20 um of a substrate tie, and only
       LU.a needs the tap cell.
     - signoff abutment with the kit cells of library.abuts
   * - DR-24
     - high
     - ppdec_tg's measured control inputs (4.8 to 7.0 fF at typ_1p20V_25C,
       most of it the coupling of each Metal3 pin to the control tracks
       beside it) make boothenc's load 1.10 to 1.58 times the first design
       load of 40.3 fF. Drivers re-sized in proportion (three fingers for
       X, XB, NEG, NEGB and ZB, 88 sites) were later at the slowest output,
       383.1 against 377.7 ps (typ) and 628.8 against 620.0 ps (slow),
       because the stage-2 gates then drive 30 to 60 % more.
     - The drivers keep their first sizes and the cell its 79 sites. The
       encoder is re-sized as a whole in its redesign for the encoder
       budget (R3-1), where stage 2 grows with the drivers.
     - encoder bench under the load from ppdec_tg's Liberty; rows
       encoder_slowest_typ and encoder_slowest_slow
   * - DR-25
     - high
     - In blocks/libtest the router dropped a Via1 on boothenc's B2IM1 Metal1
       pad over the cell's own Via1, which failed V1.a and M2.c1 in the
       kit's deck. Magic's LEF has no cut layers, and it made every shape of
       a pin's net (Metal1 pads and poly) part of the PIN.
     - The LEF is written with ``lef write -pinonly``: only the labelled pin
       shape is the PIN and the rest of the net is an obstruction.
     - signoff routed and lef on every CI run (make test builds libtest)
   * - DR-26
     - high
     - The encoder budget of R3-1 (150 ps typical, 250 ps slow) is below
       what any encoder can reach in front of boothenc's two-finger
       drivers. From the register stand-in into the X load, the driver
       alone on the pin takes 82 and 104 ps (typ, fall and rise), an
       inverter and the driver 147 and 162 ps, and two inverters and the
       driver 175 and 194 ps (279 and 307 ps slow). X needs at least three
       stages when the encoder sees only the true B bits. Six two-finger
       drivers already take 12 of 37 gate columns within 44 sites.
     - Not fixed. The rows stay listed as misses. The clock-to-PP rows
       cannot be met with the encoder between the register and the
       decoders, and the remedy is open with R5-3.
     - benches/encoder_floor.sp (the one-stage figure agrees within 3 % with
       the kit's sg13g2_inv_2 table scaled to the driver's width); rows
       encoder_slowest_typ and encoder_slowest_slow
   * - DR-27
     - high
     - blocks/libtest failed in global routing: no access point for
       boothenc's B2I1 (DRT-0073) in either instance. The pin stood on data
       track 8, 0.9 um long, with zbi's Metal2 jog above it, b1n's Metal2
       below it and its own Metal3 track over it, which the pin-only LEF of
       DR-25 shows as an obstruction. With B2I1 moved, detailed routing kept
       five Metal2 shorts at B2IM1 (track 15) through 43 rounds, since every
       Metal3 track crosses it and other nets' Metal2 closes it off at the
       top and bottom.
     - Fixed. The router wants a Via1 or Via2 on the pin itself, so a pin
       open to an edge in Metal2 alone is not enough (B2IM1 on track 11,
       open to the bottom edge, had no access point). B2I1 and B2IM1 stand
       on data tracks 1 and 2 at the left edge, where the Metal3 runs end,
       and now run up to y = 3.65 um. Above xr's track no Metal3 of the cell
       lies within spacing of a Via2 pad on them, which leaves a window of
       0.575 um for a via centre on B2IM1 and 1.0 um on B2I1, so each holds
       a Metal3 track of the platform's 0.48 um grid in any row. xr's Via1
       pad beside B2IM1 turned to run along the column to keep Metal2
       spacing. A second B2IM1 port on track 15, tried first, gave a LEF
       piece outside every PIN and OBS in signoff's lef check.
     - make libtest and signoff routed on every CI run (the block routes
       with complete pin access and no violation after the sixth round,
       doc/reports/libtest.txt)
   * - DR-28
     - high
     - In the macro, each column's A line (a[j]) runs beside its AM line
       (a[j-1]) on the 0.48 um data pitch through the four PP rows, so each
       register output couples to its neighbouring bits' lines, about 2.5 fF
       per neighbouring line (R6-6 corrected the neighbours first named).
       The skew bench loads the four Q pins alike and counts that coupling
       to ground. A probe run of the skew bench on the
       schematic with the coupling drawn between neighbouring Q pins (the
       outer bits' far neighbours held) gave 6.81 ps at typ_1p20V_25C and
       10.72 ps at slow_1p08V_125C, both when bit 2 switches against the
       other three, against the 3 ps row and the 8 ps bit spread.
     - Not fixed. The dff4_skew row is met as written, under equal loads,
       but each column's A and AM lines need spacing or a shield between
       them, which is decided with the macro's column wiring (step 10).
       The probe deck was not committed.
     - the matched-delay bench on the extracted macro (step 11), which
       includes transitions of a[j] against a[j+1]
   * - DR-29
     - high
     - With dff4_sc in blocks/libtest, signoff's routed check failed the
       kit's deck at one place, M2.b at (32.28, 49.00) um, 5 nm between
       boothenc's Metal2 jog at y = 0.13 um and the Metal2 pad of the
       platform's via stack from a Metal1 rail up to a TopMetal1 strap. The
       platform puts these stacks on the rails under each TopMetal1 strap,
       with Metal2 and Metal4 pads reaching 0.145 um from the rail's centre,
       and pdngen trims a stack where its pads would overlap a cell's
       obstruction but not by the spacing. The kit's cells have no Metal2,
       while boothenc, ppdec_tg and dff4_sc all have Metal2 within 0.355 um
       of a rail, so any of them under a strap is at risk. The run before
       had placed none of them there.
     - Worked round in the block, not fixed in the cells. The stacks are
       inserted at floorplan, before any cell is placed, so a LEF
       obstruction beside our Metal2 does not move them (tried: a 0.21 um
       obstruction halo on Metal2 within 0.355 um of a rail left the stack
       and the violation where they were). blocks/libtest/tapcell.tcl now
       keeps every cell out from under the straps and 0.21 um beside them
       with placement blockages and places our tap at both ends of every row
       segment, since with blockages alone dff4_sc found no 66 free sites
       between the checkerboard taps (DPL-0036). A block that uses the
       library takes the same script. To sit under a strap the cells would
       have to keep Metal2 0.355 um from the rails' centres and land no
       Via2 from Metal2 on Metal3 tracks 1 and 8, whose pads reach 0.32 and
       3.46 um. That conflicts with the pin windows of DR-27 in a 3.78 um
       cell crossed by Metal3 tracks, with NEG's control track 1, and with
       ppdec_tg's A and AM pins, which run the full height for the macro's
       column lines. The macro meets the same question in booth_mul8, where
       its own straps and LEF must keep the platform's stacks off its
       column lines (R6-7).
     - make libtest and signoff routed on every CI run (doc/reports/libtest.txt)
   * - DR-30
     - high
     - ppdec_tg's A and AM load holds only with the gate on; OpenSTA drops
       XB arcs with A or AM tied; the assembled landed cells miss energy and
       bit spread.
     - Stated in the specification; open.
     - pending rows DR-30, energy, bit_spread
   * - R4-1
     - high
     - The decoder is the same cell in every row, so its PP pin has the same
       x in all four rows, and a via stack straight up from rows 1 to 3
       would land on the Metal4 lines of the rows below.
     - Each row's PP takes a Metal3 jog on track 7 from its pin to its own
       Metal4 track (specification, Data tracks). The four x positions are
       fixed with the macro.
     - macro DRC and LVS (step 10)
   * - R4-2
     - high
     - With the decoders free to use any Metal2 track, Metal2 PP pins at the
       macro's top edge would need a pin strip above row 3, about 78 by
       3.78 um, which the area row cannot afford.
     - PP and NEG leave the macro on Metal4 at the top edge (specification,
       Ports). The interface changes from the plan's Metal2 there.
     - area row and booth_mul8 routing (steps 10 and 14)
   * - R4-3
     - medium
     - Metal3 track 7, kept free in every cell, now carries the PP jogs over
       the decoder columns, so the radix-8 option cannot use it there.
     - Accepted. The controls keep tracks 1 to 6 and track 8 stays free.
     - signoff lef of each cell (Metal3 pins); macro DRC (step 10)
   * - R4-4
     - none
     - The reviewer took PP to come straight from the transmission gates, so
       that Q's load and noise would reach the output.
     - No change. An inverter drives PP from the XOR node q, so PP is
       restored. The A load that the pass gates put on the register (DR-21)
       stands.
     - the logic check of ppdec_tg; DR-21
   * - R4-5
     - medium
     - t2p and t3p at 1.00 um make the 2X path slower than the X path, and
       bit 0 never uses the 2X path, which can widen the bit spread.
     - Open, with R3-2: the spread is measured on the extracted row.
     - the bit_spread row (step 11)
   * - R4-6
     - medium
     - The clocked inverter and the transmission gate take both NEG and
       NEGB, so a skew between them can leave q driven by both or by none
       for a moment.
     - Open with DR-2 and DR-16: boothenc gives NEG and NEGB the same number
       of stages, and the glitch bench runs on the row array.
     - encoder bench, glitch rows (steps 3 and 9)
   * - R4-7
     - medium
     - The glitch and NEG-against-select benches run on the row array, which
       has no Metal4 PP line. Row 0's line is about 11 to 15 um long (2 to
       3 fF) and row 3's about 1 um.
     - The row array's benches load PP with the worst row's line.
     - glitch bench (step 9)
   * - R4-8
     - medium
     - With Metal4 over the encoder and decoder columns, the macro's LEF
       blocks Metal2 to Metal4 over most of its area, and booth_mul8 needs
       room for its power via stacks.
     - Open: gaps for power stacks or Metal5 power pins are decided with
       R3-8 when the macro is drawn.
     - booth_mul8 routed (step 14)
   * - R4-9
     - medium
     - A short Metal2 PP pin may not be reachable on the ORFS platform's
       tracks (Metal2 at 0.42 um, Metal3 at 0.48 um) in libtest.
     - Answered by blocks/libtest: on the platform's own tracks the router
       reaches every pin of ours, PP included, with vias off the track and
       short Metal2 jogs (no pin without an access point).
     - signoff routed on libtest
   * - R4-10
     - medium
     - A and AM pins drawn to the top and bottom edges would join the A
       nets of two decoders that a block places above each other.
     - The pins end 0.11 um short of both edges (half of Metal2's 0.21 um
       spacing) and the macro closes the gaps.
     - signoff lef of ppdec_tg; signoff routed on libtest (step 4)
   * - R4-11
     - medium
     - The substrate tie strip must meet the kit's rail strips without
       notches or spacing errors, fill_1 between two of our cells included.
     - The strip is the tap's, 0.30 um high across the whole width, whose
       pSD (0.03 um around it) overlaps the kit's (0.07 um past its edges).
     - signoff abutment with library.abuts, in every flip
   * - R4-12
     - low
     - The plan still calls the leaf cells tapless, keeps pSD out of the
       side edges only in the band and runs the PP lines on Metal2.
     - The specification governs where it differs from the plan and gives
       each change with its reason. ppdec_split takes the same pins.
     - none; ppdec_split is drawn in step 8
   * - R5-1
     - high
     - Complementary controls come from gates of unequal depth and switch
       make-before-break: X and XB are both high for up to 92 ps typical and
       146 ps slow, Z and ZB for up to 99 and 157 ps (the reviewer's
       schematic bench; 204 and 330 ps on the extracted drawing). A decoder
       bit then has a[j] against a[j-1] or a path against the ZB pull-down,
       and holding outputs pulse even with aligned inputs (Z to 21 % of vdd
       on 000 to 111 in the reviewer's bench, 55 % on ours). The reviewer
       recommends rejecting the circuit.
     - Open. The 44-site circuit is kept as the library's boothenc, because
       it is faster, narrower and lighter on the register than the one it
       replaces, and every one of these overlaps goes away if the register
       holds the controls (R5-3). The row array's glitch bench decides
       whether ppdec_tg tolerates them.
     - encoder bench (zz_overlap_ps, hold_excursion_pct); X-XB overlap is
       not yet a figure (R5-5); the glitch bench at step 9
   * - R5-2
     - high
     - NEG has two stages and NEGB three, so NEGB lags NEG by 78 ps typical
       and 123 ps slow whatever b1s's size, and NEG leads the last select of
       a transition by up to 123 and 203 ps. With a decoder bit built from
       the plan's description, the reviewer counted extra PP crossings in 4
       to 9 of 224 glitch cases, against the locked limit of 0.
     - Open, with R5-1 and R5-3: controls that leave matched register
       outputs arrive together by construction.
     - the glitch bench on the row array (step 9); encoder bench
       (neg_select_skew_ps)
   * - R5-3
     - high
     - The clock-to-PP rows are out of reach with the encoder between the
       register and the decoders, and the slow row binds: our paths slow
       down by about 1.6 from typ_1p20V_25C to slow_1p08V_125C, against 1.46
       between the rows (760 over 520 ps). R3-1's split sums to 510 to
       590 ps typical already, and about 830 to 950 ps slow.
     - Open. The reviewer
       recommends that the register hold the encoded controls (NEG, X, Z
       and matched complements from each flip-flop) instead of B, which in
       a sketch brought every control 131 to 166 ps (typ) and 210 to 256 ps
       (slow) after the register stand-in's input, against 419 and 662 ps
       with the encoder. That costs 4 to 16 more register bits against the
       area and energy rows, and a longer setup arc on B.
       benches/clk_to_pp_path.sp, on schematics with kit flip-flops and
       lumped loads, gives 726 ps (typ) and 1159 ps (slow) for the worst of
       six transitions with B registered, and 490 and 781 ps with the
       controls registered: the second meets the typical row and misses the
       slow one by 21 ps, through the decoder's Z and ZB path. With the
       66-site dff4_sc, registering NEG, X and Z with their complements as
       Q-only bits takes 24 bits beside the nine A bits, nine dff4_sc in
       five register rows and 2645 um2 in all, over the area row. A dff4_sc
       variant with Q and QB outputs would need 12 bits and fit three
       register rows if it stays within about 73 sites. Still open after
       step 5, for a decision with its own review.
     - benches/clk_to_pp_path.sp at both corners; the clock-to-PP rows
   * - R5-4
     - medium
     - The floor argument first rested on one- and two-stage figures, while
       a select needs three, and it let the present circuit's 320 ps read as
       the floor. A three-stage inverter chain into the same driver takes
       162 ps typical and 258 ps slow in the reviewer's sizing, so the
       circuit is about 160 ps (schematic) above the floor.
     - Fixed in the specification: benches/encoder_floor.sp has a
       three-stage path, and the text gives the circuit's distance from it
       and limits the claim to an encoder that sees only the true B bits.
     - benches/encoder_floor.sp
   * - R5-5
     - medium
     - The bench measures from the encoder's B pins, so the stand-in's delay
       into the encoder's own pin load (about 100 ps typical against 68 ps
       into one driver gate) is charged to no budget. Its skewed copies move
       b(2i+1) and b(2i-1) against b(2i) together, while the macro's own
       skew is odd bits against even bits. It reports no X-XB or NEG-NEGB
       overlap and mixes skew-made intermediate states with hazards.
     - Open. The bench gains a figure from the stand-in's input, copies with
       the odd bits late against the even ones, X-XB and NEG-NEGB figures,
       and aligned-input excursions apart, together with the path bench of
       R5-3.
     - encoder bench
   * - R5-6
     - low
     - The plan's text on the encoder (DR-1 and DR-2 notes, Z from an
       inverter) no longer matched the circuit.
     - Fixed in the specification (boothenc): every output is an inverter
       output, Z is the inverter of zbi, and NEG and NEGB are matched by
       sizing rather than stage count. The fault list keeps the Z inverter
       cut, which still fails lvs.
     - signoff faults (boothenc_z_cut)
   * - R6-1
     - high
     - dff4_sc's extracted CLK-to-Q under the skew bench's lumped 126.9 fF,
       which is heavier than the A line in every encoder state, is 366.8 ps
       typical and 586.6 ps slow, which leaves 153 ps of the 520 ps row and
       173 ps of the 760 ps row for clkspine and the decoder, and the Q
       edges take 247 ps (tt) and 385 ps (ss) from 20 to 80 %. In the
       reviewer's schematic bench a Q driver of 3.60 and 4.96 um fed by an
       inverter of twice the size brought CLK-to-Q from 352 to 298 ps (tt)
       and from 560 to 472 ps (ss) at no clock energy.
     - Open. The Q driver's size is set with the clock-to-PP estimate from
       ppdec_tg's Liberty, whose A and AM figures hold only while the pass
       gate conducts, and a clkspine estimate, together with R5-3,
       before the macro (step 10). Two dff4_sc of up to 78 sites still fit
       a row of 162.
     - pending row project:review:R6-1; the clock-to-PP rows (step 11)
   * - R6-2
     - high
     - CLK-to-Q grows by 1.26 ps per fF (tt) and 2.0 ps per fF (ss) at the
       skew bench's lumped load, so about 4 fF more on one A bit uses the 8 ps
       bit spread at slow and 1.5 fF the 3 ps skew. In the register rows the Q
       pins and the columns they feed stand apart by 1.4 to 16 um, risers
       cross up to two register rows, and the a[7] copy comes from another
       dff4_sc on another clkspine branch.
     - Open, for the macro's assembly (step 10): matched Q routes (jogs and
       risers) or dummy metal, a[0] to a[7] in the register row next to PP
       row 0, the copy's route in its matched load, and the skew between
       dff4_sc instances on a bench.
     - pending row project:review:R6-2; the matched-delay bench (step 11)
   * - R6-3
     - medium
     - Setup is set at a 10 % CLK-to-Q push-out. At the Liberty's setup the
       four bits' CLK-to-Q grew by 36 ps (tt) and 55 ps (ss) in the
       reviewer's bench, and the push-out stays under 8 ps only with the
       data 83 ps (tt) or 150 ps (ss) ahead of CLK. STA accepts the first,
       while the bit spread is measured with settled inputs.
     - Open. The macro's Liberty and datasheet need a matched-delay setup
       that keeps the push-out within the spread, and the benches a case
       with the operands at that setup (steps 10 and 11).
     - pending row project:review:R6-3
   * - R6-4
     - medium
     - The register alone takes about 830 fJ of the 1200 fJ per operation,
       from the datasheet's clock energy of five dff4_sc (379 fJ) and a Q
       toggle into the A-line load of 113 fJ for eight A bits toggling half
       the time (452 fJ). It takes all eight A pins on a line at ppdec_tg's
       Liberty figure (15.09 fF each, 95 % of the line's load), while at
       most four conduct at once. The estimate is already exceeded (R3-9).
     - Open. An energy budget from the Liberty figures is made before the
       macro (step 10), with ppdec_tg's A-pin capacitance and the fifth
       dff4_sc as its first items.
     - pending row project:review:R6-4; the energy row (step 11)
   * - R6-5
     - medium
     - The floorplan sum had no tap in register row 3, where the far side of
       its dff4_sc and the middle of the clkspine and tie region would be
       more than 20 um from the row's endcaps. It passes the area row by
       42.5 um2, with the endcap counted at 2 sites before it is drawn.
     - Fixed in the sum: row 3 has a tap after its dff4_sc, which leaves 90
       sites for clkspine and tie. The endcap's width stays an assumption
       until it is drawn (step 6).
     - the specification's floorplan sum; the area row (step 10)
   * - R6-6
     - medium
     - DR-28 named the wrong neighbours. Column j's A line and column j+1's
       AM line both carry a[j]. The lines of different bits that run side by
       side are the A and AM pins within one column, a[j] beside a[j-1] at
       0.48 um, so every register output still couples to its neighbouring
       bits, but through ppdec_tg's pin order.
     - Fixed in DR-28's text. The column's track order, with the pairs
       apart or shielded, is decided with the macro's column wiring, where
       the probe is run again and its deck committed (step 10).
     - pending row project:review:DR-28
   * - R6-7
     - medium
     - The platform's pdn.tcl has no macro grid and connects Metal1 to
       TopMetal1 straps, so in booth_mul8 the 77.76 um macro will sit under
       at least one strap, and a grid that reaches the macro's Metal1 rails
       would drop the stacks of DR-29 among its column lines.
     - Open, for the macro and booth_mul8 (steps 10 and 14): the macro's own
       straps in columns free of data lines, power pins above its signal
       layers, Metal1 to Metal4 obstructed in its LEF, and booth_mul8's PDN
       configuration.
     - pending row project:review:R6-7
   * - R6-8
     - low
     - The flip-flop Liberty has no min_pulse_width on CLK. Hold for a
       falling D is positive (23.3 ps typical, 46.1 ps slow), and the
       macro's input hold adds clkspine's insertion delay, with no fast
       corner yet. The block rule leaves every site under a strap empty.
     - Open. The pulse-width deck comes with clkspine (step 6), the macro's
       hold with the fast corner (step 13), and a tap-type cell under the
       straps is an option for the block rule.
     - pending row project:review:R6-8
