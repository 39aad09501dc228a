Timing model rules
==================

The Liberty and Verilog models of the domino cells are written by ``char``. The rules below bind it.
They come from the plan's Characterisation section and from the later findings of the design review.

Liberty
-------

- CLK carries ``clock : true``. Evaluate is a CLK rising arc to Y (cell_rise, rise_transition) and
  precharge a CLK falling arc (cell_fall, fall_transition).
- Each data pin has a positive_unate rising arc to Y, taken with the input rising during evaluate.
- The clock arcs are taken in the slowest input state that discharges X: every input high in an AND,
  one input high in an OR (A of br_dor2_f1).
- Each data pin has setup_rising and hold_falling fall constraints and a setup_falling rise constraint to
  CLK, so that a data fall lands before CLK rises and after CLK falls, and a data rise lands early enough
  for Y to rise fully before CLK falls.
- CLK has a min_pulse_width group. Its rise_constraint bounds the high phase (X discharges fully) and its
  fall_constraint the low phase (X recharges), so that evaluate and precharge each finish within their
  own phase.
- Data constraint tables are 2 x 2 (data slew by CLK slew) and width tables have 2 points (CLK slew), at
  the grid's fastest and slowest slew. Each point is found by 6 bisection steps once both ends of its
  bracket have given their verdict, and the passing end is written.
- A bisection point that should give Y = 0 fails if Y rises above 10% of VDD at any time during
  evaluate, not only when Y is wrong at its end, since such a pulse fires the next domino stage.
- hold_falling is taken with the input rising at the latest time that still evaluates before CLK falls,
  and no value below zero is written. ``char`` keeps the raw value in build/char/CELL/CORNER/constraints.log.
- A data fall launched on CLK's rising edge is checked against that same edge by the library's SDC file.
- A footless cell has data-fall arcs while CLK is low and a CLK falling arc taken with its inputs
  already low, and no constraint on inputs that are high while CLK is low.

Constraint benches
------------------

Every constraint bench loads Y with the grid's smallest load (1 fF), so the figure is the cell's own and
the load's share stays in the delay arcs, where the STA tool adds it.

Every bench starts from a real previous cycle, never from the DC operating point with CLK low (finding
R13 of the design review). It starts with CLK high and every data input high, where an evaluate with
the whole pull-down on ends, with X and the stack discharged. CLK then falls for a precharge and rises
for the evaluate under test. In every bench but the low phase's own, the precharge is the cell's least
low width: the low-phase figure that the same run found at the bench's CLK slew. A precharge narrower
than the clock ramp is a runt, and CLK starts to rise where its two edges meet. The low phase is
searched first, then setup_rising, setup_falling and the high phase together, then hold_falling.

A footed cell's inputs may rise anywhere in the precharge: the foot holds X off the pull-down while CLK
is low, and br_dbuf_f1 exists to take a kit latch that is transparent while CLK is low. OpenSTA checks
each pin's constraint alone. So the data inputs other than the pin under test take, in each bench, the
history that is worst for its verdict. Their levels in the evaluate under test are those in which the
pin alone decides Y, found from the cell's function: the other input high in br_dand2_f1, low in
br_dor2_f1. Where a function has more than one such state, the benches whose Y must stay low take one
part for each state, and the others take the state with the fewest inputs high.

- In a bench whose Y must stay low (setup_rising, and the low phase's parts named low), an input that is
  high in the evaluate under test crosses 50% with CLK's fall, stays low through the precharge and
  rises at the fastest slew, its rise ending as CLK starts to rise. The stack under it keeps the
  charge the previous evaluate drained, and joins X as the precharge ends (finding R16). An input that
  is low in the evaluate under test is high at CLK's rise and falls with the pin under test, at the same
  time and slew, so that its branch discharges X for as long as the pin's does (finding R17).
- In a bench whose Y must rise (setup_falling, hold_falling, the high phase), and in the low phase's
  parts that load X with the stack, every input stays high through the precharge, and an input that
  is low in the evaluate under test falls as late as it can, its fall ending as CLK starts to rise.

.. list-table::
   :header-rows: 1

   * - group
     - bench, after the previous cycle
     - the cell passes when
   * - setup_rising
     - the pin high through the precharge, then it falls and CLK rises; the other inputs as above, for
       a Y that must stay low
     - Y stays at or under 10% of VDD from CLK's rise until 1 ns after the later edge
   * - setup_falling
     - the pin low at CLK's rise, then it rises and CLK falls
     - Y reaches 90% of VDD between CLK's rise and its fall, both at 50%
   * - hold_falling
     - as setup_falling with the pin rising at the setup_falling found, and the pin falling again
     - as setup_falling
   * - min_pulse_width, high
     - the slowest input state that discharges X (every input of an AND, one input of an OR), CLK high
       for the width
     - as setup_falling
   * - min_pulse_width, low
     - CLK low for the width, as one part for each data input and each of five shares of the low
       phase (0, 1/4, 1/2, 3/4, 1): that input falls with its fall ending at that share of the way from
       CLK's fall to the start of its rise, the other inputs high through the precharge or falling at
       its end, so that the stack loads X. Then one part named low for each data input in whose state
       another input is high: that input crosses 50% with CLK's fall and stays low, and the others move
       as in setup_rising, so the high ones rise late onto the drained stack
     - in every part, Y stays at or under 10% of VDD from CLK's rise until 1 ns later. Where every input
       falls at the end, X also passes 90% of VDD between CLK's fall and the start of the inputs' fall,
       while the whole pull-down is still on

Where an input falls in the precharge moves Y's level at the next rise, and a fall some way into the
phase can leave Y higher than one at its end, so the low phase is judged at five places of the fall.
A low part is added only where another input rises in the precharge. In br_dor2_f1 and br_dbuf_f1
nothing rises there, and the share parts already hold every input high for longer, so a low part
would only repeat the share at 0 with less load on X.
The bound on X is the plan's own wording of the low phase. With the inputs high while CLK is low, the
foot is the only device that holds the precharge off the pull-down, so at a slow CLK slew the phase must
last until CLK is well below the foot's threshold. Without the bound, a least low width at the slowest
CLK slew was a runt that left X low with the inputs high, and every bench after it judged a cell that
had not precharged. The design review (finding R13) gives the figures.

A precharge longer than the least low width is not covered by the figures of the benches that need Y
to rise. After a clock held low, the stack holds its operating-point charge, and at ss br_dand2_f1 then
misses its stated high phase and B's setup_falling at (1, 0) (tests ``long-precharge-high-ss`` and
``long-precharge-setup-falling-ss``, known misses, open in signoff/pending as plan:bench:long_precharge).

A pulse narrower than its edges is cut where its rising and falling ramps meet, so a short width is a
runt, as it would be on a wire. Y is judged from CLK's rise at 50%; before it, Y still falls from the
previous cycle, in the same way in every bench of a search.

The high phase is judged on Y, not on X falling under 10% of VDD as the plan words it, so that a width
short of the stated one shows as a wrong Y in the re-simulation. Y at 90% of VDD needs X well under the
inverter's switching point.

The tests ``recheck-built-tt`` and ``recheck-built-ss`` (tests/constraints.test) simulate every table
again at its point of largest magnitude. The cell must pass at the stated value and fail short of it by
the larger of 30% of its magnitude and two bisection steps. hold_falling must pass at its stated value
and fail at its raw value less one step. Planted copies under tests/cases/ must each fail: a table twice
too large, setup_rising and setup_falling swapped, a group missing. Note that a table off by 2x is caught
only where two bisection steps are less than the value. At the slowest slews the last step is about
70 ps, so there a 2x error shows only in figures above about 0.15 ns.

SDC
---

sdc/brdyn.sdc is read after every clock and input delay of the design is set. A data fall launched on
the domino clock's rising edge lands in evaluate, yet it passes setup_rising, which is checked against the
next rise, and hold_falling, which is checked against the previous fall. For each such launch the file
sets

``set_multicycle_path -1 -hold -end -rise_from`` the registers ``-fall_to`` the domino data pins,

so that OpenSTA checks the fall against the falling edge of the same cycle and reports it as a hold
violation. The registers are the edge-triggered ones and the latches that open on the rise of every
clock in ``brdyn_rise_clocks``. Input ports are no registers, so the ports in ``brdyn_rise_ports`` get the
same line with ``-from [get_ports ...]``. ``-end`` counts the move in periods of the domino clock, because
a hold multiplier is otherwise counted in the launch clock's periods and a divided clock would be moved
two cycles. We use an exception because OpenSTA 3.1 reads no-change groups without checking them, and the
zero-cycle forms either empty its pulse-width report or fail the legal precharge race. Taking the clocks
themselves as the start (``-rise_from [get_clocks ...]``) would reach ports and generated clocks at once,
but OpenSTA then drops every low-phase pulse-width check, on the domino CLK pins and on the kit latches.

The design names its clocks and ports before reading the file:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - variable
     - holds
     - default
   * - ``brdyn_clock``
     - the domino clock
     - CLK
   * - ``brdyn_rise_clocks``
     - the other clocks whose rise is the domino clock's rise, such as CLK divided by a kit flop
     - none (the domino clock is always taken)
   * - ``brdyn_other_clocks``
     - every other clock, such as one that rises at the domino clock's fall
     - none
   * - ``brdyn_rise_ports``
     - input ports launched on the domino clock's rise that reach a domino data pin
     - none
   * - ``brdyn_fall_ports``
     - input ports launched on the fall
     - none

A clock or port launched on the fall must not get the line, because its legal fall in precharge would
then be reported. The file therefore stops with an error that names every clock in neither clock list,
virtual and generated ones included, and prints a warning that names every input port in neither port
list that reaches a domino data pin through static cells only. That walk follows the nets of a flat
netlist forward from the port and stops at every register. It cannot enter a module, so a hierarchical
instance on its way stops the file with an error. A name that the design lacks, a port in both
port lists and the domino clock in ``brdyn_other_clocks`` also stop the file.

tests/sta.test runs OpenSTA with the built Liberty and the kit's at tt and ss on the netlists of
tests/cases.

.. list-table::
   :header-rows: 1
   :widths: 48 22 30

   * - case
     - OpenSTA
     - test
   * - kit flip-flop on CLK's rise
     - hold violated
     - ``sta-flop-*``
   * - latch open while CLK is high (sg13g2_dlhq_1)
     - hold violated
     - ``sta-latch-high-*``
   * - flip-flop on HALF, CLK divided by two, in ``brdyn_rise_clocks``
     - hold violated, within 0.05 ns of the CLK flop's slack
     - ``sta-generated-*``
   * - port in ``brdyn_rise_ports``
     - hold violated
     - ``sta-port-*``
   * - one sg13g2_inv_1 between two domino stages
     - hold violated
     - ``sta-inverter-*``
   * - generated or virtual clock in neither clock list
     - error
     - ``sta-generated-unlisted-*``, ``sta-virtual-unlisted-*``
   * - port in neither port list, directly or through sg13g2_inv_1
     - warning
     - ``sta-port-unlisted-*``
   * - precharge race from one domino stage to the next
     - met
     - ``sta-race-*``
   * - latch open while CLK is low (sg13g2_dllrq_1)
     - met
     - ``sta-latch-low-*``
   * - port in ``brdyn_fall_ports``
     - met
     - ``sta-port-fall-*``
   * - flip-flop on SCLK (waveform {1 2}) in ``brdyn_other_clocks``
     - met
     - ``sta-other-*``
   * - sg13g2_inv_1 then br_hsinv_1 between two domino stages
     - met
     - ``sta-inverter-pair-*``
   * - high or low phase set to half its least width
     - violated on every domino CLK pin, and on sg13g2_dllrq_1's GATE_N in the low phase
     - ``sta-pulse-high-*``, ``sta-pulse-low-*``
   * - ``brdyn_clock`` set to another clock name, flip-flop case
     - hold violated
     - ``sta-clock-named-*``

Every legal case reads the file without a warning (``sta-clean-*``). Without the file the flip-flop case
passes hold by +1.172 ns at tt and +1.263 ns at ss (``sta-flop-bare-*``).

Verilog
-------

- Y follows the function while the inputs are monotonic. An input that falls while CLK is high and could
  change Y drives Y to X until the next precharge. A fall can change Y while the function is true, so
  in an AND a fall while another input is low leaves Y low, and in an OR a fall while another input is
  high leaves Y high. ``model-dand2`` and ``model-dor2`` (tests/verilog.test) hold both cases, and
  ``model-dand2-always-x`` and ``model-dor2-always-x`` show that a model giving X on every fall fails.
- In a footless (``_u``) model Y falls only when CLK is low and the pull-down no longer conducts. If CLK
  rises first, Y goes to X. A test drives a chain with too short a precharge.
- The specify block is written from the tt Liberty at one stated table point per arc.
