# brdyn

brdyn is a library of footed and footless domino cells for IHP SG13G2 at 1.2 V. The cells sit in rows
that abut sg13g2_stdcell, are sized for the highest clock that a domino path holds after extraction, and
come with Liberty and Verilog models that show the precharge race and when data may rise and fall: a
footed cell's inputs may rise in either phase of CLK and fall only in precharge, and a footless cell's
may rise only during evaluate. The circuits follow 'Part 9: Dynamic CMOS' (Yngvar Berg).

Each cell is drawn in Magic on the kit's template, taken from sg13g2_inv_1: height 3.78 um on CoreSite,
Metal1 rails, a substrate and a well tap in every cell, and full-width NWell and pSD strips. Magic cannot
draw pSD, so the strips come from a template subcell of our own that KLayout writes (Row template).

## Cells

| cell | function | state |
|---|---|---|
| br_hsinv_1 | Y = !A, high-skew inverter | drawn and characterised; passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs checks |
| br_dbuf_f1 | Y = CLK & A, footed domino buffer that turns a static input into a domino one | sized in its own chain, drawn and characterised with its constraint groups; passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs checks |
| br_dand2_f1 | Y = CLK & A & B, footed domino AND2 | sized by the chain4 sweep, drawn and characterised with its constraint groups; passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs checks |
| br_dor2_f1 | Y = CLK & (A \| B), footed domino OR2 | sized in its own chain, drawn and characterised with its constraint groups; passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs checks |

The rest of the plan's cells, benches and faults are listed in signoff/pending.

## Tools

The flow needs Magic 8.3, Netgen, KLayout, ngspice, Icarus Verilog, OpenSTA, OpenROAD, GNU time, tclsh 8.6 with tcltest, the IHP SG13G2 kit under
`$PDK_ROOT`, the ORFS ihp-sg13g2 platform under `$FLOW_HOME` (its LEF, Tcl, RCX rules and KLayout scripts, all read in place), and `signoff`, the sign-off command on the machine. `signoff run signoff/brdyn.toml` judges
everything the project builds. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means every failure is listed in signoff/pending.

## Use

On a fresh machine, from the repository root:

```
tclsh brdyn.tcl all     # views and char of every cell, then the block
tclsh brdyn.tcl test    # the project's tests, ending in "N passed, N failed, N skipped, N known misses"
```

| command | does |
|---|---|
| `views CELL` | Magic writes build/gds/CELL.gds and build/lef/CELL.lef from cells/CELL/CELL.mag, then `signoff extract` writes build/extracted/CELL.spice |
| `check CELL` | `signoff run --only drc,lvs` for that cell alone, on a one-cell copy of signoff/brdyn.toml under build/check/CELL, printing signoff as it is |
| `char CELL [-corners tt,ss]` | ngspice on build/extracted/CELL.spice at each corner: the delay, energy, capacitance and leakage points in one session, and a domino cell's constraint tables by bisection, one session a round, with the rounds in build/char/CELL/CORNER/constraints.log; writes the cell's Liberty group under build/char/CELL/CORNER, then build/lib/brdyn_tt_1p20V_25C.lib, build/lib/brdyn_ss_1p08V_125C.lib and build/verilog/brdyn.v from every listed cell characterised so far, with build/char/report_CORNER.txt, the datasheet's figures beside the kit's (`-assemble 0` leaves that last step out) |
| `block` | `views` of every listed cell, then the demo block from build/lef, build/gds and build/lib: the OpenROAD stages of block/ (floorplan, placement, clock tree, routing, fill, final views and OpenRCX), the merge of the kit's GDS and ours by the platform's KLayout scripts, and OpenSTA at tt and ss; writes build/block/6_final.{odb,def,v,spef,gds}, build/block/eqsel_r1.png and build/block/report.txt |
| `all` | `views` of every cell listed in signoff/brdyn.toml, then `char` of every cell at every corner, in parallel, then the Liberty and Verilog once, then the block as `block` builds it |
| `publish` | copies build/lef, build/lib and build/verilog into lef/, lib/ and verilog/ for a commit |
| `test` | the tcltest files under tests/, as many at once as there are cores; a failing test named in tests/known_misses is counted apart, with its reason. tests/route.test places and routes every listed cell at 224 placements with OpenROAD (Row template, section Pins); the block's tests read what `all` built |

`share`, `hold`, `rate` and `effort` are not built yet and are refused as unknown.

The block is block/eqsel_r1.v, the release-one form of the 8-bit equality-and-select datapath
(datasheet, section Demo block). build/block/eqsel_r1.png shows it routed, in the platform's layer
colours: the power ring and the TopMetal1 and TopMetal2 stripes around and across the core, the Metal1
rails of the rows, and the signal routing on Metal2 to Metal4 over the cells, with the ports on the die's
edge. build/block/report.txt gives the instances by cell, area, utilisation, wire length, the router's
violations, pins of ours without access, the highest clock and slacks at each corner, and each step's
seconds and peak memory.

A design timed with OpenSTA reads sdc/brdyn.sdc after its clocks and input delays are set, so that a data
fall launched on CLK's rise is reported. The design first lists its clocks in `brdyn_rise_clocks` or
`brdyn_other_clocks` and the input ports that reach a domino data pin in `brdyn_rise_ports` or
`brdyn_fall_ports` (Timing model rules, section SDC).

The sizing sweeps of br_dand2_f1, br_dbuf_f1 and br_dor2_f1 (`-chain dand2`, the default, `dbuf` and `dor2`)
run apart from brdyn.tcl, from the repository root:

```
tclsh benches/chain4_sizing.tcl sweep [-chain C] [-workers N]   # the whole grid at tt and ss, 4 to 10 minutes with 6 workers
tclsh benches/chain4_sizing.tcl point [-chain C] [CORNER ...]   # the chosen sizes alone
tclsh benches/chain4_sizing.tcl compare [-chain C] [CORNER ...] # the chosen sizes by .meas and from the waveforms
```

It writes build/chain4/sweep/sweep.csv (build/chain4/C/sweep/sweep.csv for dbuf and dor2), one row per point
with its figures at each corner and the rule it misses. The brdyn datasheet, section Chain4 sizing sweep, gives the rules and the result.
Every command writes under build/ alone, except `publish`. CI never runs `publish`, so signoff's rebuilt
check compares the committed LEF, Liberty and Verilog with fresh ones.

## Layout of the repository

| path | holds |
|---|---|
| cells/CELL/ | the .mag layout (a domino cell's written by the Magic generator tcl/draw.tcl, run from the short draw.tcl beside it that holds the cell's sizes, circuit table and ports), the schematic for LVS (written by hand, never from the layout) and the Verilog behaviour |
| benches/ | SPICE decks and their Tcl drivers |
| block/ | eqsel_r1.v, the release-one equality-and-select block as structural Verilog, its SDC, one OpenROAD Tcl file a stage, and the OpenSTA script |
| klayout/ | KLayout Python: the template writer, the cell report that `views` checks each GDS with, and the block's picture |
| tcl/ | the Tcl behind brdyn.tcl |
| lef/ | LEF abstracts, committed by `publish` |
| lib/, verilog/ | Liberty of each corner and the Verilog models with specify delays, written by `char` and committed by `publish` |
| sdc/ | brdyn.sdc, the exceptions that OpenSTA needs for a data fall launched on CLK's rise (Timing model rules, section SDC) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files, with cases/ written here and fixtures/ from elsewhere |
| doc/ | datasheet, row template, design review and timing model rules |

The specification's limits in signoff/brdyn.limits.toml are locked and copied unchanged.
