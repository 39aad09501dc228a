Row template
============

Every brdyn cell sits in a row of sg13g2_stdcell and must meet the kit's cells at both sides exactly as
they meet each other. We take the template from sg13g2_inv_1. ``views`` reads the same numbers from the
kit's GDS and from each cell it writes (klayout/cell_report.py) and refuses a cell whose rails, taps,
pSD or NWell differ from the inverter's at either side, or whose width is not a whole number of sites.
It also refuses a cell with a shape past its boundary (beyond the rails' 0.22 um at bottom and top, and
anywhere past the sides but for NWell and pSD), because a pin or wire there lands in the neighbouring
cell.

Numbers
-------

All values are in um, from the test ``template-kit-inverter`` in tests/template.test, which reads
sg13g2_inv_1 from the kit's GDS.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height, site
     - 3.78, CoreSite 0.48 x 3.78, widths a multiple of 0.48
   * - VSS rail
     - Metal1, y -0.22 to 0.22, full width
   * - VDD rail
     - Metal1, y 3.56 to 4.00, full width
   * - substrate tap
     - Activ y -0.15 to 0.15 under pSD y -0.18 to 0.18
   * - well tap
     - Activ y 3.63 to 3.93 in NWell
   * - NWell
     - y 1.75 to 4.17, 0.24 past each side
   * - pSD over the pMOS
     - y 1.76 to 3.60, 0.07 past each side
   * - boundary
     - prBoundary (189/4) from 0,0 to width,3.78

Every cell carries both taps, with a contact every 0.48 um starting at x = 0.16, so no tap cell is needed.
Signal pins are Metal1 shapes labelled as ports in the top cell and centred on the 0.48 um grid where
they fit.

Pins
----

Every signal pin holds a Via1 landing of Metal1, 0.21 x 0.29 um in either direction, which is the
Metal1 of the platform's Via1 vias, with the 0.18 um of M1.b clear of every other Metal1 around it.
OpenROAD then finds its access points inside the pin. A pin narrower than the landing is reached only
by a via that hangs off its edge, and other Metal1 0.18 um away confines that via to one track or
none (finding R18). The kit's input pads are 0.29 to 0.47 um wide for the same reason.

The generator draws each input as a strip 0.26 um wide over its poly contact, centred on the 0.48 um
grid where it fits and never less than one site from either side of the cell. Inputs on the grid are
0.48 um apart, so vias at their centres leave room for two Metal2 wires (0.41 um). A pin that must stop
under the X track keeps at least the landing's 0.29 um of length. Where no Metal1 of the output holds a
landing, the generator widens one of its strips to 0.26 um, the whole strip if it can and otherwise a
piece of the landing's length, kept 0.09 um (half of M1.b) inside each side of the cell. The widths of
br_dbuf_f1, br_dand2_f1 and br_dor2_f1 did not change when their pins were widened.

Two tests hold the rule:

- ``lef-landing-committed`` (tests/lef.test) reads every committed LEF and fails on a signal pin whose
  Metal1 holds no landing clear of other Metal1, and on an input whose landing cannot be centred at
  least one site in from the sides. The same check passes the kit's sg13g2_inv_1, sg13g2_nand2_1 and
  sg13g2_and2_1.
- ``route-rows`` (tests/route.test) places every listed cell in one OpenROAD run, with the platform
  files read in place, at each of the seven phases of the 0.42 um Metal2 tracks against the 0.48 um
  sites, in each of the eight offsets of the 3.78 um rows against the 0.48 um Metal1 tracks and in each
  of the four orientations, 224 placements a cell. Every placement has sg13g2_inv_1 abutting at its
  left and sg13g2_nand2_1 at its right. The netlist is written from each LEF, and every pin that is not
  a supply is wired to the same pin of its twin in the row across the shared VDD rail, so each net
  leaves its row. The run places every cell fixed, then runs pin access, global routing and detailed
  routing. The test fails on any DRT-0073, on a pin of ours with no preferred access point, on a pin
  of a LEF that the run did not check and on a violation left after detailed routing, and it names the
  cell, pin, orientation, Metal2 phase and row offset.

The rows stand in two stacks of eight. Within a stack the rows alternate N and FS, and each row's offset
is 0.42 um (mod 0.48) more than the one below, so one stack gives the N rows the even multiples of
0.06 um and the FS rows the odd ones. The second stack starts one row height above the first, which
swaps the two sets.

The release-one block, block/eqsel_r1.v with 197 instances, went through floorplan, the platform's
taps and power grid, placement, a clock tree of sg13g2_buf_* and routing in a trial run of
tests/route.test, with the same checks. On the LEFs of the 0.16 um pins, before the cells were
redrawn, both runs stopped in pin access on br_dbuf_f1's A alone: 128 of its 224 placements in the rows
(at Metal2 phases 0, 2, 3 and 6 in N and FS, and 0, 3, 4 and 6 in FN and S, at every row offset), and 22
instances named in the block. On the committed LEFs both reach every pin of ours and end detailed
routing with no violation. These results come from runs of tests/route.test on the working tree of
2026-12-21, before and after the redraw in commit 09dfa7b. The block is now built by ``tclsh brdyn.tcl
block`` from build/lef, and ``block-flow-clean`` (tests/block_flow.test) applies the same pin checks to
it (datasheet, section Demo block).

pSD strips
----------

Magic's IHP technology has no pSD layer. Its GDS output grows pSD from p-diffusion (0.18 um), pMOS
channels (0.30 um) and taps (0.03 um), which leaves notches under the 0.31 um of pSD.b where a cell meets
the kit's full-width strip. We therefore keep the strips in a template subcell of our own,
``brdyn_tpl_N`` for a cell N sites wide. klayout/template.py writes the cells for 1 to 32 sites into
build/template/brdyn_template.gds, and ``views`` reads them into Magic after ``gds readonly true``, so
Magic copies their records into every GDS it writes. NWell is an ordinary Magic layer and is painted in
each cell.

Each cell's .mag places its template at the origin with ``use brdyn_tpl_N template
../../build/template``. The template .mag files hold the absolute path of the template GDS, because
Magic 8.3.629 looks for a relative one from its working folder and otherwise writes the cell without
the strips, with only a "Calma output error" in its log. ``views`` fails on that line and checks that the
written GDS holds both strips.

Magic's ``mask-hints`` on PSD would draw the strip from a cell property, but Magic 8.3.629 writes the
MASKHINTS_PSD property into the .mag with its value empty, so the strip is lost once the cell is
reloaded. We did not use it.

Drawing rules that keep the grown pSD inside the strip:

- p-diffusion between y 2.06 (0.31 um inside NWell, NW.c) and 3.42 (0.18 um inside the strip)
- pMOS channels between y 2.06 and 3.30 (0.30 um inside the strip)
- n-diffusion below y 1.44 (0.31 um from NWell, NW.d)

The domino cells are drawn by one Magic generator, tcl/draw.tcl, which each cell's own draw.tcl runs with
that cell's sizes, circuit table and ports. It keeps these rules, and it also keeps p-diffusion 0.11 um
inside each side, because the 0.18 um of pSD grown from it must end within the strip's 0.07 um.

Abutment run
------------

We ran ``signoff run signoff/brdyn.toml --only drc,abutment`` on br_hsinv_1 twice, with its template
and on a copy without it (the .mag less the ``use``, as tests/faults/no_template.patch makes it).

.. list-table::
   :header-rows: 1

   * - layout
     - drc
     - abutment, 15 junctions in 5 rows with kit cells
   * - with brdyn_tpl_3
     - pass
     - pass, zero pSD.b
   * - without a template
     - pass
     - fail, 57 pSD.b markers in the kit's maximal deck

The cell alone is clean either way, so only the abutment run shows the fault. Every ``signoff run`` in
CI makes both runs, the second as the planted fault no_template (tests/faults/no_template.patch), which
must fail abutment.
