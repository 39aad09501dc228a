Timing model rules
==================

The Liberty and Verilog models of the domino cells are written by ``char``. The rules below bind it.
They come from the plan's Characterisation section and from the later findings of the design review.
``char`` now writes the delay, slew, energy, capacitance and leakage groups and the Verilog. The
constraint groups are not characterised yet, and each rule on them stands in signoff/pending until
``char`` meets it.

Liberty
-------

- CLK carries ``clock : true``. Evaluate is a CLK rising arc to Y (cell_rise, rise_transition) and
  precharge a CLK falling arc (cell_fall, fall_transition).
- Each data pin has a positive_unate rising arc to Y, taken with the input rising during evaluate.
- Each data pin has setup_rising and hold_falling fall constraints to CLK, 2 x 2 tables found by at most
  6 bisection steps.
- A bisection point that should give Y = 0 fails if Y rises above 10% of VDD at any time during
  evaluate, not only when Y is wrong at its end, since such a pulse fires the next domino stage.
- hold_falling is taken with the input rising at the latest time that still evaluates before CLK falls,
  and no value below zero is written.
- A data fall launched on CLK's rising edge is checked against that same edge, by a no-change or
  zero-cycle check or a shipped SDC exception. A test shows OpenSTA reporting the violation from a kit
  flip-flop to br_dbuf_f1.
- CLK has a characterised min_pulse_width_low, and every data pin a setup_falling rise constraint, so
  that precharge and evaluate each finish within their own phase.
- A footless cell has data-fall arcs while CLK is low and a CLK falling arc taken with its inputs
  already low, and no constraint on inputs that are high while CLK is low.

Verilog
-------

- Y follows the function while the inputs are monotonic. An input that falls while CLK is high and could
  change Y drives Y to X until the next precharge.
- In a footless (``_u``) model Y falls only when CLK is low and the pull-down no longer conducts. If CLK
  rises first, Y goes to X. A test drives a chain with too short a precharge.
- The specify block is written from the tt Liberty at one stated table point per arc.
