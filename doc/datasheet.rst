brdyn datasheet
===============

brdyn is a library of footed and footless domino cells for IHP SG13G2 at 1.2 V. The cells sit in the
rows of sg13g2_stdcell, abut its cells on the same template and are placed and routed like them. All
devices are sg13_lv_nmos and sg13_lv_pmos. The library is signed off at two corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
   * - tt
     - tt
     - 1.20 V
     - 25 C
   * - ss
     - ss
     - 1.08 V
     - 125 C

An input is low at 10% of VDD or less, and the keeper hold figures are taken at that level. Domino inputs
must be monotonic while CLK is high: they may rise during evaluate and must not fall.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - width
     - state
   * - br_hsinv_1
     - Y = !A, high-skew
     - 1.44 um, 3 sites
     - drawn, drc, abutment, lvs, pex, lef and original pass

Every other cell of the plan is listed as open in signoff/pending until it is drawn.

Template
--------

Height 3.78 um on CoreSite (0.48 x 3.78). Metal1 rails at y -0.22 to 0.22 (VSS) and 3.56 to 4.00 (VDD),
substrate tap Activ at y -0.15 to 0.15 under pSD -0.18 to 0.18, well tap Activ at 3.63 to 3.93, NWell
from y 1.75 to 4.17 reaching 0.24 um past each side, and pSD over the pMOS from y 1.76 to 3.60 reaching
0.07 um past each side. These are sg13g2_inv_1's numbers, read from the kit's GDS by the test
``template-kit-inverter`` (tests/template.test). The row template note gives the drawing rules and the
abutment run.

br_hsinv_1
----------

High-skew static inverter. The pMOS is three times as wide as the nMOS, so Y rises fast and the
switching point sits above VDD/2. In the demo block it inverts a static input ahead of br_dbuf_f1 to make
the complement rail. Note that an inverted domino output falls during evaluate and must never feed
another domino gate.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer, centre
   * - A
     - input
     - Metal1, x 0.96
   * - Y
     - output
     - Metal1, x 0.48
   * - VDD, VSS
     - supply
     - Metal1 rails

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W
     - L
     - fingers
   * - XMP
     - sg13_lv_pmos
     - 1.12 um
     - 0.13 um
     - 1
   * - XMN
     - sg13_lv_nmos
     - 0.37 um
     - 0.13 um
     - 1

Beside the kit's inverter, from ``signoff run signoff/brdyn.toml`` of 2026-12-20 (figures
br_hsinv_1.area_um2 and br_hsinv_1.wiring_fF) and the kit's LEF and schematic:

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - pMOS / nMOS
     - wiring capacitance
   * - br_hsinv_1
     - 1.44 um
     - 5.443 um2
     - 1.12 / 0.37 um
     - 1.00 fF
   * - sg13g2_inv_1
     - 1.44 um
     - 5.443 um2
     - 1.12 / 0.74 um
     - not extracted

Delay, slew, pin capacitance, leakage and energy wait for ``char`` and are not given yet.
