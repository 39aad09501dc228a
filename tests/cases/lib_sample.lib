library (brdyn_sample_tt_1p20V_25C) {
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
  operating_conditions (brdyn_sample_tt_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : brdyn_sample_tt_1p20V_25C;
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
            "0.05129, 0.09014, 0.14907, 0.22809, 0.32721", \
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
  cell (br_dand2_f1) {
    area : 21.7728;
    cell_leakage_power : 31.6;
    leakage_power () {
      value : 38.2;
      when : "CLK&A&B";
    }
    leakage_power () {
      value : 29.4;
      when : "!CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.739");
          index_2 ("0.0186, 0.739");
          values ( \
            "0.0412, 0.0537", \
            "0.0689, 0.0821" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0023;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0047;
      rise_capacitance : 0.0048;
      fall_capacitance : 0.0046;
    }
    pin (Y) {
      direction : output;
      function : "CLK&A&B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.04025, 0.11095, 0.21827, 0.36219, 0.54273", \
            "0.05444, 0.12514, 0.23245, 0.37638, 0.55691", \
            "0.07219, 0.14289, 0.25021, 0.39413, 0.57467", \
            "0.09352, 0.16422, 0.27153, 0.41546, 0.59599", \
            "0.11841, 0.18911, 0.29643, 0.44035, 0.62089" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.02216, 0.08922, 0.19100, 0.32750, 0.49872", \
            "0.03083, 0.09789, 0.19967, 0.33616, 0.50738", \
            "0.04162, 0.10868, 0.21046, 0.34696, 0.51818", \
            "0.05455, 0.12161, 0.22339, 0.35988, 0.53110", \
            "0.06960, 0.13666, 0.23844, 0.37494, 0.54616" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.03057, 0.06253, 0.11101, 0.17601, 0.25753", \
            "0.04222, 0.07419, 0.12266, 0.18766, 0.26919", \
            "0.05679, 0.08875, 0.13723, 0.20223, 0.28375", \
            "0.07427, 0.10623, 0.15470, 0.21970, 0.30123", \
            "0.09465, 0.12661, 0.17509, 0.24009, 0.32161" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.01738, 0.06041, 0.12570, 0.21325, 0.32306", \
            "0.02386, 0.06689, 0.13218, 0.21973, 0.32954", \
            "0.03190, 0.07493, 0.14022, 0.22777, 0.33758", \
            "0.04150, 0.08453, 0.14982, 0.23737, 0.34718", \
            "0.05266, 0.09569, 0.16098, 0.24853, 0.35834" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.05179, 0.12587, 0.23831, 0.38911, 0.57827", \
            "0.06874, 0.14281, 0.25525, 0.40605, 0.59522", \
            "0.08997, 0.16405, 0.27649, 0.42729, 0.61645", \
            "0.11550, 0.18958, 0.30201, 0.45281, 0.64198", \
            "0.14531, 0.21939, 0.33183, 0.48263, 0.67179" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.02330, 0.09104, 0.19384, 0.33171, 0.50466", \
            "0.03173, 0.09947, 0.20227, 0.34015, 0.51309", \
            "0.04224, 0.10998, 0.21278, 0.35065, 0.52360", \
            "0.05482, 0.12255, 0.22535, 0.36323, 0.53617", \
            "0.06946, 0.13719, 0.24000, 0.37788, 0.55082" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.05621, 0.13177, 0.24647, 0.40029, 0.59325", \
            "0.07408, 0.14964, 0.26433, 0.41816, 0.61112", \
            "0.09647, 0.17203, 0.28673, 0.44055, 0.63351", \
            "0.12339, 0.19896, 0.31365, 0.46748, 0.66044", \
            "0.15485, 0.23041, 0.34511, 0.49893, 0.69189" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.02412, 0.09266, 0.19670, 0.33623, 0.51124", \
            "0.03313, 0.10168, 0.20571, 0.34524, 0.52025", \
            "0.04436, 0.11291, 0.21694, 0.35647, 0.53148", \
            "0.05781, 0.12636, 0.23039, 0.36992, 0.54493", \
            "0.07348, 0.14203, 0.24606, 0.38559, 0.56060" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.00652, 0.00669, 0.00686, 0.00703, 0.00720", \
            "0.00683, 0.00700, 0.00717, 0.00734, 0.00751", \
            "0.00714, 0.00731, 0.00748, 0.00765, 0.00782", \
            "0.00745, 0.00762, 0.00779, 0.00796, 0.00813", \
            "0.00776, 0.00793, 0.00810, 0.00827, 0.00844" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.00433, 0.00450, 0.00467, 0.00484, 0.00501", \
            "0.00464, 0.00481, 0.00498, 0.00515, 0.00532", \
            "0.00495, 0.00512, 0.00529, 0.00546, 0.00563", \
            "0.00526, 0.00543, 0.00560, 0.00577, 0.00594", \
            "0.00557, 0.00574, 0.00591, 0.00608, 0.00625" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.00118, 0.00135, 0.00152, 0.00169, 0.00186", \
            "0.00149, 0.00166, 0.00183, 0.00200, 0.00217", \
            "0.00180, 0.00197, 0.00214, 0.00231, 0.00248", \
            "0.00211, 0.00228, 0.00245, 0.00262, 0.00279", \
            "0.00242, 0.00259, 0.00276, 0.00293, 0.00310" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0635, 0.2166, 0.739, 2.5074");
          index_2 ("0.001, 0.00416, 0.0173, 0.072, 0.3");
          values ( \
            "0.00125, 0.00142, 0.00159, 0.00176, 0.00193", \
            "0.00156, 0.00173, 0.00190, 0.00207, 0.00224", \
            "0.00187, 0.00204, 0.00221, 0.00238, 0.00255", \
            "0.00218, 0.00235, 0.00252, 0.00269, 0.00286", \
            "0.00249, 0.00266, 0.00283, 0.00300, 0.00317" \
          );
        }
      }
    }
  }
}
