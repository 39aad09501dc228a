library (brdyn_sweep_tt_1p20V_25C) {
  time_unit : "1ns";
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.507");
    index_2 ("0.0186, 2.507");
  }
  cell (br_dand2_f1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.507");
          index_2 ("0.0186, 2.507");
          values ("0.052875, 0.15064", "0.076271, 0.225");
        }
      }
    }
  }
}
