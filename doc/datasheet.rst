brdyn datasheet
===============

brdyn is a library of footed and footless domino cells for IHP SG13G2 at 1.2 V. The cells sit in the
rows of sg13g2_stdcell, abut its cells on the same template and are placed and routed like them. All
devices are sg13_lv_nmos and sg13_lv_pmos. The library is characterised at two corners and is not signed
off yet. In the CI run of 2026-12-21 on commit bdb4ab8, ``signoff run signoff/brdyn.toml`` ended SIGNOFF
OPEN: its lock, drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, routed, rebuilt and faults
checks passed, and spec stayed open, as signoff/pending lists. Its goals check did not apply, since no
goal has a bound.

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
     - drawn and characterised, drc, abutment, lvs, pex, lef, original, logic, liberty and arcs pass
   * - br_dand2_f1
     - Y = CLK & A & B, footed domino
     - 5.76 um, 12 sites
     - sized by the chain4 sweep, drawn and characterised with its constraint groups, drc, abutment, lvs, pex,
       lef, original, logic, liberty and arcs pass
   * - br_dbuf_f1
     - Y = CLK & A, footed domino buffer
     - 3.84 um, 8 sites
     - sized in its own chain, drawn and characterised with its constraint groups, drc, abutment, lvs, pex,
       lef, original, logic, liberty and arcs pass
   * - br_dor2_f1
     - Y = CLK & (A | B), footed domino OR2
     - 4.80 um, 10 sites
     - sized in its own chain, drawn and characterised with its constraint groups, drc, abutment, lvs, pex,
       lef, original, logic, liberty and arcs pass

Every signal pin holds a Via1 landing (Row template, section Pins). br_dbuf_f1, br_dand2_f1 and
br_dor2_f1 were redrawn for it and kept their widths in sites, so every area below is unchanged. Their
wiring did change, and we give their figures from the CI run of 2026-12-21 on commit 2221021.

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
br_hsinv_1.area_um2 and br_hsinv_1.wiring_fF, equal in the CI run of 2026-12-21 on commit 2221021) and
the kit's LEF and schematic:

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

At an input slew of 0.216 ns and a load of 17.3 fF (about four inverter inputs), from ``tclsh brdyn.tcl
char`` (build/char/report_tt.txt and report_ss.txt) in the CI run of 2026-12-20 on commit 13e875d. The
CI run of 2026-12-21 on commit 2221021 gave the same figures. The kit's figures are read from its
Liberty at the same slew and load, interpolated between its table points as an STA tool would.

.. list-table::
   :header-rows: 1

   * - arc
     - tt
     - sg13g2_inv_1, tt
     - ss
     - sg13g2_inv_1, ss
   * - A to Y rising
     - 144.8 ps
     - 141.9 ps
     - 186.0 ps
     - 191.9 ps
   * - A to Y falling
     - 190.2 ps
     - 135.4 ps
     - 257.7 ps
     - 184.3 ps

The rise matches the kit's inverter and the fall is 40% slower, which is the point of the half-width
nMOS.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - capacitance of A
     - 2.69 fF
     - 2.60 fF
   * - leakage, mean of the two states
     - 44.9 pW
     - 263.4 pW
   * - energy, Y rising (rise_power)
     - 3.43 fJ
     - 2.72 fJ
   * - energy, Y falling (fall_power)
     - -0.47 fJ
     - -0.27 fJ

The fall energy is slightly negative because the rising input couples into Y through the gate overlap
and the pMOS returns that charge to VDD while it turns off.

br_dand2_f1
-----------

Footed domino AND2, the central cell of release one. The precharge pMOS pulls the dynamic node X high
while CLK is low. While CLK is high, the stack of A and B over the CLK foot discharges X when both inputs
are high, and the high-skew output inverter drives Y high. The keeper pMOS, of minimum width and long
channel, holds X high while Y is low ('Part 9: Dynamic CMOS', section Keepers). A sits at the top of the
stack, next to X, because in a domino chain A is the input that arrives last.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer, centre
   * - A
     - input, may rise but not fall while CLK is high
     - Metal1, x 0.96
   * - B
     - input, may rise but not fall while CLK is high
     - Metal1, x 1.92
   * - CLK
     - clock, precharge while low
     - Metal1, x 2.88
   * - Y
     - output, low in precharge
     - Metal1, x 5.46
   * - VDD, VSS
     - supply
     - Metal1 rails

Y sits on the output nMOS drain, off the 0.48 um grid, because the grid point to its left leaves the
output row too little room. X, N1 (between A and B) and N2 (above the foot) carry plain Metal1 labels,
so a bench can still reach them when a fault breaks the layout's match with the schematic. ``views``
refuses a cell whose schematic has an inner net without such a label.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - model
     - W
     - L
     - fingers
   * - XMPRE
     - precharge
     - sg13_lv_pmos
     - 1.50 um
     - 0.13 um
     - 2
   * - XMKEEP
     - keeper, gate on Y
     - sg13_lv_pmos
     - 0.15 um
     - 0.50 um
     - 1
   * - XMA
     - stack, top
     - sg13_lv_nmos
     - 1.92 um
     - 0.13 um
     - 2
   * - XMB
     - stack, middle
     - sg13_lv_nmos
     - 1.92 um
     - 0.13 um
     - 2
   * - XMFOOT
     - foot
     - sg13_lv_nmos
     - 3.84 um
     - 0.13 um
     - 4
   * - XMPOUT
     - output pull-up
     - sg13_lv_pmos
     - 2.24 um
     - 0.13 um
     - 2
   * - XMNOUT
     - output pull-down
     - sg13_lv_nmos
     - 0.15 um
     - 0.13 um
     - 1

The sizes are the chain4 sweep's chosen point (below). The keeper length is the sweep's shorter
choice, 0.5 um. The hold and share benches, which are not built yet, must confirm it.

The layout is written by the Magic generator tcl/draw.tcl from the SIZES and CIRCUIT tables in
cells/br_dand2_f1/draw.tcl, whose fingers are at most 0.96 um (nMOS) and 1.12 um (pMOS). The generator
tries every way to turn the fingers of each row, fewest diffusion breaks first, at the narrowest width
that holds them, and takes the first arrangement that keeps its spacing rules. The nMOS row is one diffusion from N1 over A, X,
A, N1, B, N2 and B back to N1, then a second from VSS over the four foot fingers and the output nMOS.
The pMOS row is one diffusion, in which the keeper shares X with the precharge pMOS and VDD with the
output pMOS. The keeper has one contact of its own, its gate contact to Y at x 3.97, y 2.81 um. The
test ``draw-reproduces`` (tests/views.test) runs each cell's script and compares its output with the
committed .mag.

Beside the kit's AND2, from ``signoff run signoff/brdyn.toml`` in the CI run of 2026-12-21 on commit
2221021 (figures br_dand2_f1.area_um2 and br_dand2_f1.wiring_fF) and the kit's LEF:

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - wiring capacitance
   * - br_dand2_f1
     - 5.76 um
     - 21.773 um2
     - 4.53 fF
   * - sg13g2_and2_1
     - 2.40 um
     - 9.072 um2
     - not extracted

The cell is 2.4 times the kit's AND2, because the nMOS row holds nine fingers. The review expected
about 5 um.

The Verilog model gives Y = CLK & A & B. A fall of A or B while CLK is high sets Y to X until CLK
falls.

At the same point as br_hsinv_1 (0.216 ns, 17.3 fF), from ``tclsh brdyn.tcl all`` in the CI run of
2026-12-21 on commit 5581553 (build/char/report_tt.txt and report_ss.txt). The evaluate and data arcs
are set beside the kit AND2's rising A to X, and the precharge arc beside its falling A to X.

.. list-table::
   :header-rows: 1

   * - arc
     - tt
     - sg13g2_and2_1, tt
     - ss
     - sg13g2_and2_1, ss
   * - evaluate, CLK rising to Y rising
     - 113.7 ps
     - 179.7 ps
     - 171.7 ps
     - 260.6 ps
   * - precharge, CLK falling to Y falling
     - 307.2 ps
     - 162.4 ps
     - 458.8 ps
     - 235.3 ps
   * - A rising in evaluate to Y rising
     - 114.6 ps
     - 179.7 ps
     - 167.8 ps
     - 260.6 ps
   * - B rising in evaluate to Y rising
     - 127.6 ps
     - 183.2 ps
     - 184.4 ps
     - 268.6 ps

The evaluate edge is 37% faster than the kit's AND2 at tt and 34% at ss, and the precharge about twice as
slow, because the output nMOS is 0.15 um. The precharge only has to finish within the low phase, which
the phase-width constraints bound.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - capacitance of CLK, rising / falling
     - 9.20 / 8.78 fF
     - 8.78 / 8.34 fF
   * - capacitance of A, rising / falling
     - 3.97 / 2.20 fF
     - 3.83 / 2.17 fF
   * - capacitance of B, rising / falling
     - 3.73 / 2.15 fF
     - 3.58 / 2.13 fF
   * - leakage, mean of the eight states
     - 250.8 pW
     - 1147.7 pW
   * - leakage, least state
     - 147.8 pW (A, B and CLK low)
     - 735.9 pW (A, B and CLK high)
   * - leakage, greatest state
     - 383.4 pW (A, B and CLK high)
     - 1572.1 pW (A and B high, CLK low)
   * - energy of an evaluate, CLK rising (rise_power)
     - 6.33 fJ
     - 5.01 fJ
   * - energy of a precharge, CLK falling (fall_power)
     - 21.42 fJ
     - 16.74 fJ
   * - energy of A rising in evaluate (rise_power)
     - 8.09 fJ
     - 6.42 fJ

A rising input takes more charge than a falling one. It rises in evaluate with its device's source near
VSS, while it falls in precharge with the source near VDD less a threshold, so that less channel charge
is left to remove.

The constraints at a data and CLK slew of 18.6 ps, the first point of each table, with Y loaded by 1 fF,
from build/char/br_dand2_f1/CORNER/constraints.log of the CI run of 2026-12-21 on commit 86046fc. Every
constraint bench starts from a real previous cycle, an evaluate with the whole pull-down on and a
precharge of the least low width, and in setup_rising the other input is low through that precharge
and rises as CLK starts to rise, onto the stack that the evaluate drained (Timing model rules, section
Constraint benches). A setup is the time by
which the data edge's 50% point must precede CLK's, and a hold the time by which it must follow. The raw
hold_falling is given beside the written zero.

.. list-table::
   :header-rows: 1

   * - constraint
     - tt
     - ss
   * - setup_rising, A falling before CLK rises
     - -25.9 ps
     - -39.4 ps
   * - setup_rising, B
     - -19.2 ps
     - -19.2 ps
   * - hold_falling, A falling after CLK falls
     - 0 (raw -12.5 ps)
     - 0 (raw -23.6 ps)
   * - hold_falling, B
     - 0 (raw -22.6 ps)
     - 0 (raw -29.3 ps)
   * - setup_falling, A rising before CLK falls
     - 52.5 ps
     - 79.8 ps
   * - setup_falling, B
     - 61.6 ps
     - 88.8 ps
   * - min_pulse_width, CLK high
     - 56.4 ps
     - 88.6 ps
   * - min_pulse_width, CLK low
     - 142.8 ps
     - 222.1 ps

setup_rising is negative because the foot needs part of CLK's edge to turn on, so a data fall may land a
little after CLK's 50% point. B's is later than A's: with A rising late, N1 and N2 are still drained when
CLK rises and X shares its charge with them, so B must fall sooner. At a data slew of 2.507 ns and a CLK
slew of 18.6 ps, B's setup_rising is +56.5 ps at tt and -21.7 ps at ss; before the side input took that
history the library stated -100.0 ps at ss there, which let Y rise to 0.988 VDD (tests/constraints.test,
``side-history-and-ss``, in the same CI run). The low phase is more than twice the high phase, because
the precharge pMOS must also charge N1 and N2 through A and B while they stay high, and the slow output
nMOS must pull Y under 10% of VDD. At the slowest CLK slew (2.507 ns) the widths are 121.4 and 1,255 ps
at tt and 242.7 and 1,545 ps at ss: with A and B high while CLK is low, the foot alone holds the
precharge off the pull-down, so the low phase must last until the slow CLK is well below the foot's
threshold. The Timing model rules give the benches.

br_dbuf_f1
----------

Footed domino buffer. It takes a static signal, such as the Q of a kit latch that is transparent while
CLK is low, and gives a domino one, low through the precharge and rising at most once in evaluate. The
four parts are those of br_dand2_f1, with A alone above the foot.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer, centre
   * - A
     - input, may rise but not fall while CLK is high
     - Metal1, x 0.96
   * - CLK
     - clock, precharge while low
     - Metal1, x 1.44
   * - Y
     - output, low in precharge
     - Metal1, x 2.96
   * - VDD, VSS
     - supply
     - Metal1 rails

A and CLK sit on the 0.48 um grid and Y off it. X and N1 (above the foot) carry plain Metal1 labels.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - model
     - W
     - L
     - fingers
   * - XMPRE
     - precharge
     - sg13_lv_pmos
     - 0.90 um
     - 0.13 um
     - 1
   * - XMKEEP
     - keeper, gate on Y
     - sg13_lv_pmos
     - 0.15 um
     - 0.50 um
     - 1
   * - XMA
     - stack
     - sg13_lv_nmos
     - 0.96 um
     - 0.13 um
     - 1
   * - XMFOOT
     - foot
     - sg13_lv_nmos
     - 1.92 um
     - 0.13 um
     - 2
   * - XMPOUT
     - output pull-up
     - sg13_lv_pmos
     - 2.24 um
     - 0.13 um
     - 2
   * - XMNOUT
     - output pull-down
     - sg13_lv_nmos
     - 0.15 um
     - 0.13 um
     - 1

The sizes are the chosen point of the br_dbuf_f1 sweep (section Sizing sweeps of br_dbuf_f1 and
br_dor2_f1). The nMOS row is X, A, N1, then VSS, the two foot fingers around N1, VSS, then the output
nMOS. The pMOS row is one diffusion as in br_dand2_f1, and the keeper's gate contact to Y is at x 2.09,
y 2.81 um.

Beside the kit's buffer, from ``signoff run signoff/brdyn.toml`` in the CI run of 2026-12-21 on commit
2221021 (figures br_dbuf_f1.area_um2 and br_dbuf_f1.wiring_fF) and the kit's LEF:

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - wiring capacitance
   * - br_dbuf_f1
     - 3.84 um
     - 14.515 um2
     - 2.89 fF
   * - sg13g2_buf_1
     - 1.92 um
     - 7.258 um2
     - not extracted

The Verilog model gives Y = CLK & A. A fall of A while CLK is high sets Y to X until CLK falls.

At 0.216 ns and 17.3 fF, from ``tclsh brdyn.tcl all`` in the CI run of 2026-12-21 on commit 5581553
(build/char/report_tt.txt and report_ss.txt). The evaluate and data arcs are set beside the kit buffer's
rising A to X, and the precharge arc beside its falling A to X.

.. list-table::
   :header-rows: 1

   * - arc
     - tt
     - sg13g2_buf_1, tt
     - ss
     - sg13g2_buf_1, ss
   * - evaluate, CLK rising to Y rising
     - 112.9 ps
     - 161.0 ps
     - 166.4 ps
     - 232.4 ps
   * - precharge, CLK falling to Y falling
     - 306.6 ps
     - 155.8 ps
     - 459.8 ps
     - 226.3 ps
   * - A rising in evaluate to Y rising
     - 127.1 ps
     - 161.0 ps
     - 178.9 ps
     - 232.4 ps

The evaluate edge is 30% faster than the kit's buffer at tt and 28% at ss, and the precharge twice as
slow, for the same reason as in br_dand2_f1.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - capacitance of CLK, rising / falling
     - 4.86 / 4.67 fF
     - 4.65 / 4.45 fF
   * - capacitance of A, rising / falling
     - 2.30 / 1.29 fF
     - 2.24 / 1.28 fF
   * - leakage, mean of the four states
     - 177.3 pW
     - 968.8 pW
   * - leakage, least state
     - 139.2 pW (A and CLK low)
     - 456.9 pW (A and CLK high)
   * - leakage, greatest state
     - 207.8 pW (A low, CLK high)
     - 1265.7 pW (A high, CLK low)
   * - energy of an evaluate, CLK rising (rise_power)
     - 6.91 fJ
     - 5.38 fJ
   * - energy of a precharge, CLK falling (fall_power)
     - 12.65 fJ
     - 9.99 fJ
   * - energy of A rising in evaluate (rise_power)
     - 7.87 fJ
     - 6.15 fJ

Constraints at a data and CLK slew of 18.6 ps with Y loaded by 1 fF, each bench after a real previous
cycle, from build/char/br_dbuf_f1/CORNER/constraints.log of the CI run of 2026-12-21 on commit 86046fc:

.. list-table::
   :header-rows: 1

   * - constraint
     - tt
     - ss
   * - setup_rising, A falling before CLK rises
     - -25.9 ps
     - -32.7 ps
   * - hold_falling, A falling after CLK falls
     - 0 (raw -8.1 ps)
     - 0 (raw -17.9 ps)
   * - setup_falling, A rising before CLK falls
     - 52.5 ps
     - 79.8 ps
   * - min_pulse_width, CLK high
     - 56.4 ps
     - 80.5 ps
   * - min_pulse_width, CLK low
     - 142.8 ps
     - 238.0 ps

br_dor2_f1
----------

Footed domino OR2. A and B are in parallel between X and N1, above one foot, so that either input high
in evaluate discharges X. The clock arcs and the high-phase width hold A high and B low, because a single
input is the slower way to discharge X. In the extracted cell the two inputs' data arcs below differ by
0.1 ps, and the tests ``evaluate-state-dor2-tt`` and ``evaluate-state-dor2-ss`` (tests/char.test) accept
A as the held input, since it is within 1% of the slower single input. Each data arc holds the other
input low.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer, centre
   * - A
     - input, may rise but not fall while CLK is high
     - Metal1, x 0.96
   * - B
     - input, may rise but not fall while CLK is high
     - Metal1, x 2.40
   * - CLK
     - clock, precharge while low
     - Metal1, x 0.48
   * - Y
     - output, low in precharge
     - Metal1, x 3.635
   * - VDD, VSS
     - supply
     - Metal1 rails

Y sits on the output nMOS drain, off the 0.48 um grid. X and N1 (between the inputs and the foot) carry
plain Metal1 labels.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - model
     - W
     - L
     - fingers
   * - XMPRE
     - precharge
     - sg13_lv_pmos
     - 0.90 um
     - 0.13 um
     - 1
   * - XMKEEP
     - keeper, gate on Y
     - sg13_lv_pmos
     - 0.15 um
     - 0.50 um
     - 1
   * - XMA
     - stack
     - sg13_lv_nmos
     - 0.96 um
     - 0.13 um
     - 1
   * - XMB
     - stack
     - sg13_lv_nmos
     - 0.96 um
     - 0.13 um
     - 1
   * - XMFOOT
     - foot
     - sg13_lv_nmos
     - 0.96 um
     - 0.13 um
     - 1
   * - XMPOUT
     - output pull-up
     - sg13_lv_pmos
     - 2.24 um
     - 0.13 um
     - 2
   * - XMNOUT
     - output pull-down
     - sg13_lv_nmos
     - 0.15 um
     - 0.13 um
     - 1

The sizes are the chosen point of the br_dor2_f1 sweep. The nMOS row is one unbroken diffusion: N1, A,
X, B, N1, the foot, VSS, the output nMOS and Y. At 8 and 9 sites the generator refused every arrangement
it tried, for Metal1 spacing or notches between X and Y or for want of room for a pin, so the cell is 10
sites. The keeper's gate contact to Y is at x 2.74, y 2.81 um.

Beside the kit's OR2, from the same signoff run (figures br_dor2_f1.area_um2 and br_dor2_f1.wiring_fF)
and the kit's LEF:

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - wiring capacitance
   * - br_dor2_f1
     - 4.80 um
     - 18.144 um2
     - 3.42 fF
   * - sg13g2_or2_1
     - 2.40 um
     - 9.072 um2
     - not extracted

The Verilog model gives Y = CLK & (A | B). A fall of A or B while CLK is high sets Y to X until CLK falls,
unless the other input is high, since Y is then high whichever way the falling input goes.

At 0.216 ns and 17.3 fF, from ``all`` in the CI run of 2026-12-21 on commit 5581553. The evaluate and
A arcs are set beside the kit OR2's rising A to X, the B arc beside its rising B to X, and the precharge
arc beside its falling A to X.

.. list-table::
   :header-rows: 1

   * - arc
     - tt
     - sg13g2_or2_1, tt
     - ss
     - sg13g2_or2_1, ss
   * - evaluate, CLK rising to Y rising
     - 147.7 ps
     - 176.3 ps
     - 208.2 ps
     - 252.3 ps
   * - precharge, CLK falling to Y falling
     - 307.2 ps
     - 200.2 ps
     - 461.1 ps
     - 294.4 ps
   * - A rising in evaluate to Y rising
     - 139.8 ps
     - 176.3 ps
     - 196.2 ps
     - 252.3 ps
   * - B rising in evaluate to Y rising
     - 139.9 ps
     - 165.4 ps
     - 196.3 ps
     - 238.8 ps

The evaluate edge is 16% faster than the kit's OR2 at tt and 17% at ss. The single 0.96 um foot in series
with one 0.96 um input is the slowest path of the three cells, which the chain4 sweep of br_dor2_f1
accepted for its ratio of 0.653.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - capacitance of CLK, rising / falling
     - 3.50 / 3.40 fF
     - 3.37 / 3.26 fF
   * - capacitance of A, rising / falling
     - 2.25 / 1.33 fF
     - 2.18 / 1.32 fF
   * - capacitance of B, rising / falling
     - 2.10 / 1.17 fF
     - 2.03 / 1.16 fF
   * - leakage, mean of the eight states
     - 161.7 pW
     - 875.4 pW
   * - leakage, least state
     - 137.3 pW (A, B and CLK low)
     - 451.3 pW (B and CLK high, A low)
   * - leakage, greatest state
     - 201.7 pW (A and B low, CLK high)
     - 1309.6 pW (A and B low, CLK high)
   * - energy of an evaluate, CLK rising (rise_power)
     - 6.58 fJ
     - 5.13 fJ
   * - energy of a precharge, CLK falling (fall_power)
     - 13.07 fJ
     - 10.43 fJ
   * - energy of A rising in evaluate (rise_power)
     - 7.80 fJ
     - 6.08 fJ
   * - energy of B rising in evaluate (rise_power)
     - 7.83 fJ
     - 6.11 fJ

The state with A and B low and CLK high is X held by the keeper alone. Its operating point also has a
metastable solution with X near the output inverter's switching point, which a plain ``op`` found at tt
in a ``tclsh brdyn.tcl all`` of 2026-12-20, on the cell before its pins were widened, and wrote as
6.8 uW. signoff's arcs check refused that Liberty against 201.7 pW of its own. Every ``char`` deck of a
domino cell therefore sets X high as the operating point's starting guess (``.nodeset``). The second
leakage simulation below reaches every state with CLK high from a precharge, so it finds the held
solution.

Constraints at a data and CLK slew of 18.6 ps with Y loaded by 1 fF, each bench after a real previous
cycle, from build/char/br_dor2_f1/CORNER/constraints.log of the CI run of 2026-12-21 on commit 86046fc:

.. list-table::
   :header-rows: 1

   * - constraint
     - tt
     - ss
   * - setup_rising, A falling before CLK rises
     - -25.9 ps
     - -32.7 ps
   * - setup_rising, B
     - -25.9 ps
     - -32.7 ps
   * - hold_falling, A falling after CLK falls
     - 0 (raw -9.8 ps)
     - 0 (raw -24.4 ps)
   * - hold_falling, B
     - 0 (raw -9.8 ps)
     - 0 (raw -24.4 ps)
   * - setup_falling, A rising before CLK falls
     - 61.6 ps
     - 97.9 ps
   * - setup_falling, B
     - 61.6 ps
     - 97.9 ps
   * - min_pulse_width, CLK high
     - 64.4 ps
     - 96.7 ps
   * - min_pulse_width, CLK low
     - 158.7 ps
     - 238.0 ps

In setup_rising the other input is high at CLK's rise and falls with the pin under test, since OpenSTA
checks each pin alone and both may fall at their own limits; both branches then discharge X until they
fall. At a data slew of 2.507 ns and a CLK slew of 18.6 ps the data must therefore fall 95.7 ps before
CLK's rise at tt and may fall 21.7 ps after it at ss. Before the other input took that history, the
library stated -139.1 and -256.5 ps there, and at tt Y then rose to 1.000 VDD (tests/constraints.test,
``side-history-or-tt``, in the same CI run). Behind a kit latch that is open while CLK is low, 95.7 ps is
a tenth of the low phase at the block's stated 500 MHz, so the cell stays usable there; OpenSTA checks
the figure on each path.

Demo block
----------

The release-one block, block/eqsel_r1.v, is the 8-bit equality-and-select datapath y = (a == b) ? p : q
with eq and done outputs, built from the four release-one cells and the kit's latches. Inputs pass
sg13g2_dllrq_1 latches that are open while CLK is low, so they are still during evaluate. br_hsinv_1 and
br_dbuf_f1 make the dual rails, two br_dand2_f1 into a br_dor2_f1 give each bit's eq and ne rails, and
three levels of br_dand2_f1 and br_dor2_f1 reduce them. Each select is sg13g2_inv_1 then br_hsinv_1, so
no path between domino stages has an odd number of inversions. br_dand2_f1 and br_dor2_f1 select p or q,
br_dor2_f1 gives done, and sg13g2_dlhq_1 latches, open while CLK is high, hold the outputs. The kit has
no low-enable latch without a reset, so RESET_B of the input latches is tied high through a
sg13g2_tiehi that the flow inserts.

``tclsh brdyn.tcl block`` places and routes it with OpenROAD on the platform's floorplan, power grid and
tracks, builds the clock tree of kit buffers with every domino CLK pin and latch enable a sink, fills
with sg13g2_fill cells, extracts a SPEF with OpenRCX and merges the kit's GDS and ours with the
platform's KLayout scripts. The figures below are from build/block/report.txt, the OpenSTA runs under
build/block and the logs of tests/block_sta.test and tests/block_path.test in the CI run of 2026-12-21
on commit 5581553.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
   * - br_dbuf_f1
     - 48
   * - br_dand2_f1
     - 55
   * - br_dor2_f1
     - 32
   * - br_hsinv_1
     - 18
   * - sg13g2_inv_1
     - 2
   * - sg13g2_dllrq_1
     - 32
   * - sg13g2_dlhq_1
     - 10
   * - sg13g2_tiehi
     - 1
   * - sg13g2_buf_4, clock tree
     - 33
   * - sg13g2_buf_16, clock tree
     - 16
   * - sg13g2_fill_1, _2, _4 and _8
     - 289

The die is 122.42 um square around a core of 86.88 x 83.16 um, which the platform's power ring needs.
The cells take 5033 um2, 70% of the core, of which the clock tree's buffers are about a quarter (16
sg13g2_buf_16 at 45.4 um2 and 33 sg13g2_buf_4 at 14.5 um2). The signal wiring is 6159 um long. The
detailed router ends with no violation, every pin of ours has an access point, and check_antennas
finds no violation. ``signoff run`` passes its routed check on 6_final.gds, DRC and LVS of the whole
block.

OpenSTA times the routed netlist with the SPEF, the kit's Liberty and ours, block/eqsel_r1.sdc and then
sdc/brdyn.sdc, with a propagated clock at 50% duty. The inputs arrive 0.2 ns after CLK falls and the
outputs are due 0.2 ns before the next rise. The highest clock is found by halving a bracket of 1 to 9 ns
ten times, with both ends timed, and is the highest at which every setup, hold and pulse-width check is
met. The stated clock is the one the block is tested at.

.. list-table::
   :header-rows: 1

   * - corner
     - highest clock
     - stated clock
     - precharge race, least slack
     - output latch hold, least slack
   * - tt
     - 542.4 MHz (1.844 ns)
     - 500 MHz
     - 90 ps, rail_p1 to take_p1/B
     - 135 ps, choose2 to latch_y2/D
   * - ss
     - 347.8 MHz (2.875 ns)
     - 312.5 MHz
     - 162 ps, take_q0 to choose0/B
     - 229 ps, choose2 to latch_y2/D

The race covers all 174 domino data pins driven by a domino stage and the latch hold all 10 output
latches. The output latches open as CLK rises and let the domino outputs borrow into the high phase, so
the highest clock is set by latch_y5's setup at the close, 82 ps at tt and 163 ps at ss at the stated
clocks. A copy with one sg13g2_inv_1 between two domino stages fails the race by 826 ps at tt, and a copy
with a port in brdyn_rise_ports on a domino data pin fails hold by 1328 ps (tests/block_sta.test). One
SPEF, from OpenRCX's single corner, serves tt and ss, and the ff corner, where the latch hold against the
precharge is tightest, is not timed yet (plan:corner:ff).

The worst domino path at tt runs from rail_bl7's CLK through the ne tree and the q select to
latch_y5's D. ngspice on the extracted cells of that path, each net loaded by its SPEF capacitance and the
Liberty capacitance of its other pins, agrees with OpenSTA within 1% overall and 4% in each stage
(tests/block_path.test). In that bench the side inputs of the later domino stages (above7's A and
take_q5's B) are ideal sources that rise from CLK's half swing over one CLK ramp, ahead of the path's
input. In the block, above7's A and B both rise from domino stages within a few picoseconds of each other.
A br_dand2_f1 driven that way is slower than OpenSTA gives, because OpenSTA takes the later input with the
other already high, as char's data arcs are taken. The 4% holds for the bench's early side inputs only.

.. list-table::
   :header-rows: 1

   * - stage
     - arc
     - OpenSTA
     - ngspice
   * - rail_bl7, br_dbuf_f1
     - CLK rise to Y rise
     - 70.5 ps
     - 68.7 ps
   * - above7, br_dand2_f1
     - B rise to Y rise
     - 56.5 ps
     - 57.3 ps
   * - differ7, br_dor2_f1
     - A rise to Y rise
     - 58.6 ps
     - 59.7 ps
   * - differ_pair3, br_dor2_f1
     - B rise to Y rise
     - 59.3 ps
     - 59.7 ps
   * - differ_quad1, br_dor2_f1
     - B rise to Y rise
     - 56.6 ps
     - 56.8 ps
   * - differ_all, br_dor2_f1
     - B rise to Y rise
     - 61.6 ps
     - 62.0 ps
   * - buffer_ne_kit, sg13g2_inv_1
     - A rise to Y fall
     - 29.2 ps
     - 28.1 ps
   * - buffer_ne_skewed, br_hsinv_1
     - A fall to Y rise
     - 151.8 ps
     - 151.9 ps
   * - take_q5, br_dand2_f1
     - A rise to Y rise
     - 95.1 ps
     - 94.9 ps
   * - choose5, br_dor2_f1
     - B rise to Y rise
     - 62.0 ps
     - 63.5 ps
   * - total
     -
     - 701.6 ps
     - 702.6 ps

With the seven other select pins on the select buffer's net simulated as cells instead of capacitors,
the br_hsinv_1 stage takes 122.9 ps, 19% less than OpenSTA's. char gives a data pin the charge of a
whole rise as its capacitance, which overstates the load at the 50% point, so max paths are timed late
and a min-delay check would be early. This is a known miss (block-path-fanout-cells) and open as
plan:model:input_cap.

Characterisation
----------------

``tclsh brdyn.tcl char CELL`` simulates build/extracted/CELL.spice as ``signoff extract`` writes it, with
the kit's models (cornerMOSlv.lib, mos_tt or mos_ss) at the corner's VDD and temperature. Each cell and
corner is one ngspice session with one thread, and every point is a transient of its own within it.

Every input is a straight ramp from rail to rail whose 20-80% time is the slew, as the Liberty header
states. Delays are taken at 50% of VDD, and transitions are the 20-80% time. The grid has five slews and
five loads, spread evenly in log over the kit's range for sg13g2_and2_1 at that corner (18.6 ps to
2.507 ns, 1 fF to 0.3 pF), so that the points crowd where the tables bend.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - transient
   * - br_hsinv_1
     - A to Y, negative_unate, rise and fall
     - A rises, and falls once Y has settled
   * - br_dbuf_f1, br_dand2_f1, br_dor2_f1
     - evaluate, CLK rising_edge, cell_rise and rise_transition
     - the evaluate inputs high (A of br_dbuf_f1, A and B of br_dand2_f1, A of br_dor2_f1) and the rest
       low, CLK rises
   * - br_dbuf_f1, br_dand2_f1, br_dor2_f1
     - precharge, CLK falling_edge, cell_fall and fall_transition
     - the same transient, CLK falls once Y has settled
   * - br_dbuf_f1, br_dand2_f1, br_dor2_f1
     - each data input, positive_unate, cell_rise and rise_transition
     - CLK high with a 50 ps edge, the other input at its side level (high in br_dand2_f1, low in
       br_dor2_f1), the pin rises, then CLK falls and the pin falls in precharge

Windows are sized to each point. A probe transient per cell and corner times how long Y takes to settle
within 5% of its rail after the fastest edge into the largest load. A window is then the input ramp, plus
0.3 ns, plus 1.5 times that settling time scaled to the point's load. Y must end every window within 5%
of its rail, or ``char`` stops. The largest step is a tenth of the fastest output edge the point can
have, and at most 20 ps. No input ramp gives Y a faster edge than the probe's input does into the same
load, so that edge is taken as 0.4 of the probe's settling time scaled to the point's load, and never
under 10 ps. The ramp itself sets no bound, because the foot and the output inverter have gain. The
tests ``step-edges-CELL-CORNER`` (tests/step.test) hold every transition of the built Liberty to ten or
more largest steps of its point, and ``converged-CELL-CORNER`` runs every arc of every cell again at the
two slowest slews into 1 fF, at 1 ps and at 0.5 ps, and holds each delay and transition within 5% or
2 ps of the finer run.

Pin capacitance is the charge that the input's source delivers on its rising and on its falling edge,
over VDD, at 0.216 ns and 1 fF. Leakage is the DC power of every input state from all sources, the
inputs' gate current included. The tests ``leakage-second-simulation-tt`` and ``-ss``
(tests/leakage.test) compare every state of every listed cell in the built Liberty with the power of all
sources averaged over the second half of a 20 us transient, within 10%. Each cell and corner is one deck
with an instance per state, and a state with CLK high is reached by a precharge and a CLK rise at 1 ns.
The transient is that long because the stack node between A and B of br_dand2_f1 drains through the off B
device for microseconds with A high and CLK high. With a 20 ns transient the same test gave 1,164.3 pW
for that state at ss, against the Liberty's 1,290.2 pW, and failed, on the cell before its pins were
widened. These tests stand in for signoff's leakage items, which do not hold to their factor
(plan:tool:arcs in signoff/pending). ``signoff run signoff/brdyn.toml --only arcs`` of 2026-12-21, on a
copy of main at c53ed88 (before the pins were widened) whose tt Liberty gave 119.7 pW for br_dand2_f1 in
state A&B&CLK, passed that item against 383.4 pW in its own ngspice. Energy is the charge from VDD over
each window times VDD, less the mean leakage over the window and, where Y rises, less the load's C VDD^2.

The Verilog models in verilog/brdyn.v carry specify delays from the tt Liberty at the third slew and the
second load (0.216 ns, 4.16 fF), and the test ``specify-committed`` (tests/liberty.test) reads each one
back to its table entry.

The constraint tables of a domino cell are found by bisection. Every point of every table first has both
ends of its bracket simulated, one that must fail and one that must pass, and then 6 halvings, so 8
rounds a point. Each round of all points is one ngspice session. The low phase comes first, since its
widths are the precharge of every other bench's previous cycle, and hold_falling last, since its pin
rises at the setup_falling found at the same point. A round of a low-phase point is one transient for
each data input and each of five places of its fall in the precharge, and one more for each data input
whose state holds another input high, which rises late onto the drained stack: 12 for br_dand2_f1, 10 for
br_dor2_f1. A round of any other point is one transient. br_dand2_f1 has 28 points a corner (six 2 x 2
data tables and two 2-point width tables), so 400 transients. Its last steps range from 1.5 ps
(hold_falling at the fastest slews) to 74 ps (setup_falling at the slowest).

In the CI run of 2026-12-21 on commit 5581553, ``char`` ran 1,189 transients at tt and 1,189 at ss: 26
for br_hsinv_1, 243 for br_dbuf_f1 (16 constraint points), 476 for br_dand2_f1 and 444 for br_dor2_f1,
every cell with its probe. The two corners together, 2,378 transients, are under a third of the plan's
budget of 8,000 for the whole library. Its ngspice sessions took 420.7 s at tt and 450.4 s at ss, summed
over the cells, which ran two at a time on two cores, and the test stage ran 529 transients of its own.
Before the side inputs took their worst history, in the CI run of 2026-12-21 on commit 2221021, ``char``
ran 1,157 at each corner, and before the low phase was judged in parts, in the CI run of 2026-12-21 on
commit a8eb0fb, 805.

The arcs check of ``signoff run signoff/brdyn.toml`` in that run simulated every delay, slew,
capacitance, leakage and energy table again, at one grid point and at each sharp bend, and all 197 of its
items passed: delays and slews within 5% or 2 ps, pin capacitance, leakage and energy within a factor of
1.35. It notes the constraints of br_dbuf_f1, br_dand2_f1 and br_dor2_f1 as not simulated, because no
allowed input sequence shows them. The project's own test
re-simulates them instead (Timing model rules, section Constraint benches), and ``sweep-setup-falling``
(tests/sweep.test) checks A's setup_falling at the fastest slews with a 2 ps sweep of its own, after the
same previous cycle. In the CI run on commit 86046fc it found 52 ps against the 52.5 ps written.

Chain4 sizing sweep
-------------------

Before br_dand2_f1 was drawn, its devices were chosen together in a schematic sweep of a 4-deep chain,
in benches/chain4_domino.sp. Each stage is br_dand2_f1 at the point's sizes with B tied high, plus an
estimate of the wiring (0.6 fF and 0.25 fF per um of stack device width on X, 0.8 fF on Y). The last Y
loads the A input of one sg13g2_and2_1. CLK is an ideal 50% clock of 3 ns period with 20 ps edges. The
chain input rises in the first precharge and stays high, and the second evaluate is measured, so that
the internal nodes start where a real cycle left them. The reference, benches/chain4_static.sp, is
four sg13g2_and2_1 from the kit's layout through ``signoff extract``, B tied high, driven by the same
20 ps edge and loaded by the same AND2 input.

Every point is measured at tt and at ss (a point that fails at tt is not run at ss):

- evaluate delay, CLK rising to the last Y rising, both at VDD/2
- ratio, the evaluate delay over the slower of the static chain's rise and fall delays
- precharge, CLK falling to the last of the four X above 90% of VDD and the four Y below 10% of VDD
- share margin, the lowest X of a fifth stage whose A rises 100 ps into evaluate with B low, after a
  cycle in which B high discharged N1 and N2, less the switching point VM of the output inverter from
  a DC sweep

A point is taken when it meets three rules at both corners:

- the ratio is 0.72 or less, so that extraction leaves room under the locked 0.8
- the precharge is no longer than the evaluate, so that at 50% duty the evaluate sets the clock
- the share margin is at least 0.2 V, twice the locked 0.1 V

Of those, the sweep chooses the point with the fewest fingers in the longer device row, which sets the
cell's width, and then the lower worse-corner ratio. Wider devices are folded into fingers of at most
0.96 um (nMOS) and 1.12 um (pMOS). The grid has 1,152 points:

.. list-table::
   :header-rows: 1

   * - device
     - values
   * - stack (A and B), W
     - 1.44, 1.92, 2.4, 2.88 um
   * - foot, W
     - 1, 1.5, 2, 2.5 times the stack
   * - precharge pMOS, W
     - 0.9, 1.12, 1.5 um
   * - output pMOS, W
     - 1.12, 2.24, 3.36, 4.0 um
   * - output nMOS, W
     - 0.15, 0.26, 0.37 um
   * - keeper, L (W 0.15 um)
     - 0.5, 1.0 um

``tclsh benches/chain4_sizing.tcl sweep -workers 6`` of 2026-12-20 ran 1,152 points at tt and 45 at ss in
566 s, and a second run later that day wrote the same table in 531 s. The static chain took 267.6 ps
rising and 221.6 ps falling at tt, and 434.0 and 352.0 ps at ss, close to the review's 266 and 432 ps. At
tt, 790 points missed the ratio and 449 the precharge rule (some both). At ss, 2 more missed the
precharge rule, so 43 points met every rule. Every point kept a share margin of 0.43 V or more at tt, so
charge sharing never decided. The best point of each width:

.. list-table::
   :header-rows: 1

   * - nMOS fingers
     - stack / foot / precharge / output pMOS / output nMOS / keeper L (um)
     - ratio tt
     - ratio ss
     - precharge tt
     - share margin tt
   * - 9
     - 1.92 / 3.84 / 1.5 / 2.24 / 0.15 / 0.5
     - 0.710
     - 0.688
     - 168.8 ps
     - 0.485 V
   * - 10
     - 1.92 / 4.80 / 1.5 / 2.24 / 0.15 / 0.5
     - 0.695
     - 0.673
     - 170.9 ps
     - 0.485 V
   * - 11
     - 2.4 / 3.60 / 1.5 / 2.24 / 0.15 / 0.5
     - 0.701
     - 0.680
     - 179.8 ps
     - 0.479 V
   * - 12
     - 2.88 / 4.32 / 1.5 / 4.0 / 0.37 / 0.5
     - 0.669
     - 0.649
     - 178.0 ps
     - 0.465 V
   * - 15
     - 2.88 / 7.20 / 1.5 / 2.24 / 0.37 / 0.5
     - 0.666
     - 0.641
     - 164.2 ps
     - 0.481 V

The first row was chosen. At that point the chain evaluates in 189.9 ps at tt and 298.6 ps at ss, the
precharge takes 168.8 and 267.0 ps, and VM is 0.682 and 0.622 V. Going from 9 to 15 nMOS fingers
lowers the tt ratio only from 0.710 to 0.666. With
br_hsinv_1's devices as the output inverter (1.12 / 0.37 um), no point came below 0.812 at tt.

``tclsh benches/chain4_sizing.tcl compare`` runs the chosen point again at a fixed 1 ps step, writes the
waveforms out and finds every crossing in Tcl rather than by ``.meas``. On 2026-12-20 the two agreed to
0.7098 and 0.7096 (tt) and 0.6880 and 0.6879 (ss) in ratio, 168.8 and 169.0 ps and 267.0 and 267.2 ps
in precharge, and to 0.1 mV in VM and share margin. The test ``chain4-chosen-point`` (tests/chain4.test)
makes this comparison in every CI run and fails when the ratio or precharge differs by more than 2%, VM
by more than 5 mV or the margin by more than 10 mV, or when the chosen point misses a rule.

``tclsh benches/chain4_sizing.tcl extracted`` runs the same chain on build/extracted/br_dand2_f1.spice as
``views`` wrote it. On 2026-12-20, on the cell before its pins were widened, the evaluate took 183.7 ps
at tt and 293.2 ps at ss, ratio 0.687 and 0.676, and the precharge 165.6 and 265.3 ps, so the drawn cell
was a little faster than the wiring estimate. The locked rate_eval row is judged by the ``rate`` bench,
which is not built yet.


Sizing sweeps of br_dbuf_f1 and br_dor2_f1
------------------------------------------

Each of the other two domino cells of release one was sized in the chain in which it is used, with the
same deck conventions, rules and choice as the chain4 sweep, by ``tclsh benches/chain4_sizing.tcl sweep
-chain dbuf -workers 6`` and ``-chain dor2`` on 2026-12-20.

- br_dbuf_f1 turns a latched static signal into a domino one. Its chain (benches/chain4_dbuf.sp) is a
  kit latch sg13g2_dllrq_1 with GATE_N on CLK, transparent while CLK is low, whose D rises in the first
  precharge. Its Q drives A of br_dbuf_f1 at the point's sizes, followed by three br_dand2_f1 at their
  chosen sizes with B tied high. The reference is the static chain of four sg13g2_and2_1.
- br_dor2_f1 is sized with one input rising, the slower case of an OR. Its chain
  (benches/chain4_dor2.sp) is four br_dor2_f1, each with A from the stage before and B tied low. The last
  Y loads one sg13g2_or2_1 input. The reference (benches/chain4_static_or2.sp) is four sg13g2_or2_1 from
  the kit's layout, B tied low. It took 224.8 ps rising and 361.1 ps falling at tt, and 363.1 and 575.5 ps
  at ss.

Neither cell has two devices in series above its foot. With the foot on, any input that is on completes
the path, and with the foot off the precharge pMOS holds X. No input sequence turns part of a path on
while the path stays off, so the share rule has no event here and the sweeps do not simulate one. The
foot is swept as 1, 1.5 and 2 times the wider stack device, and X's wiring estimate counts every stack
device that touches it.

.. list-table::
   :header-rows: 1

   * - device
     - br_dbuf_f1 values
     - br_dor2_f1 values
   * - stack, W
     - 0.74, 0.96, 1.44, 1.92 um
     - 0.96, 1.44, 1.92 um, A and B apart
   * - foot, W
     - 1, 1.5, 2 times the stack
     - 1, 1.5, 2 times the wider of A and B
   * - precharge pMOS, W
     - 0.9, 1.12, 1.5 um
     - 0.9, 1.12, 1.5 um
   * - output pMOS, W
     - 1.12, 2.24, 3.36 um
     - 1.12, 2.24, 3.36 um
   * - output nMOS, W
     - 0.15, 0.26, 0.37 um
     - 0.15, 0.26, 0.37 um
   * - keeper, L (W 0.15 um)
     - 0.5, 1.0 um
     - 0.5, 1.0 um

The br_dbuf_f1 sweep ran 648 points at tt in 220 s. 418 missed the ratio and 39 the precharge rule (one
both), and of the 192 run at ss 5 more missed the precharge rule, so 187 met every rule. No point of
three gates came below 0.767 at tt. The br_dor2_f1 sweep ran 1,458 points at tt and 1,136 at ss in
366 s. 35 missed the ratio and 287 the precharge rule at tt, and 2 and 11 more at ss, so 1,123 met
every rule. The best point of each width:

.. list-table::
   :header-rows: 1

   * - cell, gates
     - stack / foot / precharge / output pMOS / output nMOS / keeper L (um)
     - ratio tt
     - ratio ss
     - precharge tt
   * - br_dbuf_f1, 4
     - 0.96 / 1.92 / 0.9 / 2.24 / 0.15 / 0.5
     - 0.709
     - 0.688
     - 168.8 ps
   * - br_dbuf_f1, 5
     - 1.92 / 1.92 / 0.9 / 2.24 / 0.15 / 0.5
     - 0.691
     - 0.669
     - 174.1 ps
   * - br_dbuf_f1, 6
     - 1.92 / 2.88 / 0.9 / 2.24 / 0.15 / 0.5
     - 0.679
     - 0.656
     - 176.9 ps
   * - br_dor2_f1, 4
     - 0.96 and 0.96 / 0.96 / 0.9 / 2.24 / 0.15 / 0.5
     - 0.653
     - 0.658
     - 169.7 ps
   * - br_dor2_f1, 5
     - 0.96 and 0.96 / 1.92 / 0.9 / 2.24 / 0.15 / 0.5
     - 0.549
     - 0.550
     - 172.8 ps
   * - br_dor2_f1, 6
     - 1.92 and 0.96 / 1.92 / 1.12 / 2.24 / 0.15 / 0.5
     - 0.496
     - 0.491
     - 174.8 ps

The first row of each cell was chosen, four fingers in each device row. At those points the schematic
chains give:

.. list-table::
   :header-rows: 1

   * - chain
     - evaluate tt
     - evaluate ss
     - ratio tt
     - ratio ss
     - precharge tt
     - precharge ss
   * - br_dbuf_f1 and three br_dand2_f1
     - 189.8 ps
     - 298.5 ps
     - 0.709
     - 0.688
     - 168.8 ps
     - 267.0 ps
   * - four br_dor2_f1
     - 235.9 ps
     - 378.7 ps
     - 0.653
     - 0.658
     - 169.7 ps
     - 269.0 ps

In both chains the precharge is set by Y falling through the 0.15 um output nMOS. br_dbuf_f1's own X
and Y recharge and fall 72.3 and 167.9 ps after CLK falls at tt. Its chain is set mostly by the three
br_dand2_f1 stages, so its ratio stays just under the 0.72 rule. The br_dor2_f1 chain drives only A.
At the chosen point A and B are equal, but the best points of six gates and more have A wider than B
and would be slower through B, which the chain does not measure.

``tclsh benches/chain4_sizing.tcl compare -chain dbuf`` and ``-chain dor2`` ran each chosen point again
from the waveforms. They agreed to 0.7094 and 0.7093 (tt) and 0.6877 and 0.6877 (ss) in ratio for
br_dbuf_f1, and to 0.6532 and 0.6532, and 0.6580 and 0.6579 for br_dor2_f1, with the precharge within
0.2 ps. The tests ``chain4-dbuf-chosen-point`` and ``chain4-dor2-chosen-point`` (tests/chain4.test) make
the comparison in every CI run, and ``chain4-dbuf-schematic-sizes`` and ``chain4-dor2-schematic-sizes``
hold the schematics to the chosen points.
