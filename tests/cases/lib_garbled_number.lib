library (brdyn_garbled_number) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (brdyn_garbled_number) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : brdyn_garbled_number;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
    index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.739");
    index_2 ("0.0186, 0.739");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
    index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
  }
  cell (br_hsinv_1) {
    area : 4.5360;
    cell_leakage_power : 12.3;
    leakage_power () {
      value : 10.1;
      when : "A";
    }
    leakage_power () {
      value : 14.5;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 2.03e-03;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.02131, 0.07420, 0.15445, 0.26208, 0.39707", \
            "0.03411, 0.08700, 0.16726, 0.27488, 0.40988", \
            "0.05013, 0.10301, 0.18327, 0.29090, 0.42589", \
            "0.06935, 0.12224, 0.20250, 0.31012, 0.44512", \
            "0.09179, 0.14467, 0.22493, 0.33256, 0.46755" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "1.542e-02, 7.924e-02, 0.17610, 0.30600, 0.46894", \
            "0.02316, 0.08699, 0.18384, 0.31375, 0.47669", \
            "0.03280, 0.09662, 0.19348, 0.32338, 0.48632", \
            "0.04432, 0.10815, 0.20500, 0.33491, 0.49784", \
            "0.05774, 0.12156, 0.21842, 0.34832, 0.51126" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.01883, 0.05768, 0.11661, 0.19563, 0.29475", \
            "0.03325, 0.07209, 0.13103, 0.21005, 0.30916", \
            "0.05129, 0.09O14, 0.14907, 0.22809, 0.32721", \
            "0.07297, 0.11181, 0.17075, 0.24977, 0.34889", \
            "0.09827, 0.13712, 0.19605, 0.27507, 0.37419" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.01314, 0.06117, 0.13404, 0.23176, 0.35434", \
            "0.02031, 0.06834, 0.14121, 0.23893, 0.36151", \
            "0.02922, 0.07725, 0.15012, 0.24784, 0.37042", \
            "0.03987, 0.08790, 0.16077, 0.25849, 0.38107", \
            "0.05226, 0.10029, 0.17316, 0.27088, 0.39346" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.00214, 0.00231, 0.00248, 0.00265, 0.00282", \
            "0.00245, 0.00262, 0.00279, 0.00296, 0.00313", \
            "0.00276, 0.00293, 0.00310, 0.00327, 0.00344", \
            "0.00307, 0.00324, 0.00341, 0.00358, 0.00375", \
            "0.00338, 0.00355, 0.00372, 0.00389, 0.00406" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.00187, 0.00204, 0.00221, 0.00238, 0.00255", \
            "0.00218, 0.00235, 0.00252, 0.00269, 0.00286", \
            "0.00249, 0.00266, 0.00283, 0.00300, 0.00317", \
            "0.00280, 0.00297, 0.00314, 0.00331, 0.00348", \
            "0.00311, 0.00328, 0.00345, 0.00362, 0.00379" \
          );
        }
      }
    }
  }
}
