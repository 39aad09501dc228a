/* Deliberate test bug: the setup_rising group of B is left out. */
/* br_dand2_f1's constraint groups as char wrote them into the tt Liberty once every constraint bench
   started from a previous cycle and the side inputs took their worst history, without its delay,
   power and capacitance figures. */
library (brdyn_tt_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.507");
    index_2 ("0.0186, 2.507");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.507");
  }
  cell (br_dand2_f1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.507");
          index_2 ("0.0186, 2.507");
          values ("-0.025922, 0.056542", "0.056542, -0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.507");
          index_2 ("0.0186, 2.507");
          values ("0, 0", "0, 0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.507");
          index_2 ("0.0186, 2.507");
          values ("0.052516, 0.14204", "0.017604, 0.225");
        }
      }
    }
    pin (B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.507");
          index_2 ("0.0186, 2.507");
          values ("0, 0", "0, 0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.507");
          index_2 ("0.0186, 2.507");
          values ("0.061594, 0.18352", "0.10056, 0.29888");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.0186, 2.507");
          values ("0.056383, 0.080911");
        }
        fall_constraint (width_2) {
          index_1 ("0.0186, 2.507");
          values ("0.1428, 1.255");
        }
      }
    }
  }
}
