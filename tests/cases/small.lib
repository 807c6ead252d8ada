/* ----------------------------------------------------------------------
   small.lib
   Two invented cells for the template reader tests
   ---------------------------------------------------------------------- */
library (case_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  revision : "case";
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.9");
    index_2 ("0.001, 0.012, 0.08");
  }
  power_lut_template (power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.15, 0.9");
  }
  cell (case_inv) {
    area : 5.44;
    cell_footprint : "inv";
    leakage_power () {
      value : 7.25;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
      max_transition : 2.5;
      internal_power () {
        rise_power (power_3) {
          index_1 ("0.02, 0.15, 0.9");
          values ("0.011, 0.013, 0.017");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.31;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.012, 0.08");
          values ("0.021, 0.052, 0.233", "0.041, 0.079, 0.264", "0.122, 0.177, 0.381");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.012, 0.08");
          values ("0.017, 0.043, 0.194", "0.036, 0.068, 0.221", "0.101, 0.149, 0.318");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.012, 0.08");
          values ("0.013, 0.061, 0.342", "0.029, 0.072, 0.345", "0.118, 0.139, 0.377");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.012, 0.08");
          values ("0.011, 0.048, 0.271", "0.026, 0.059, 0.274", "0.097, 0.113, 0.302");
        }
      }
    }
  }
  cell (case_nor2) {
    area : 7.26;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0033;
    }
    pin (Y) {
      direction : output;
      function : "!(A | B)";
      max_capacitance : 0.17;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.031, 0.081, 0.392", "0.062, 0.118, 0.431", "0.183, 0.262, 0.592");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.019, 0.047, 0.212", "0.041, 0.077, 0.246", "0.113, 0.166, 0.357");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.024, 0.112, 0.633", "0.047, 0.127, 0.637", "0.171, 0.214, 0.692");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.014, 0.057, 0.318", "0.033, 0.069, 0.321", "0.118, 0.131, 0.355");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        sdf_edges : both_edges;
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.029, 0.078, 0.387", "0.059, 0.114, 0.426", "0.178, 0.257, 0.586");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.018, 0.046, 0.209", "0.039, 0.075, 0.243", "0.111, 0.163, 0.352");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.023, 0.111, 0.631", "0.046, 0.126, 0.635", "0.169, 0.212, 0.689");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.013, 0.056, 0.316", "0.032, 0.068, 0.319", "0.116, 0.129, 0.352");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.036, 0.088, 0.401", "0.068, 0.126, 0.442", "0.191, 0.273, 0.604");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.022, 0.051, 0.219", "0.045, 0.082, 0.252", "0.119, 0.172, 0.366");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.027, 0.116, 0.641", "0.051, 0.131, 0.645", "0.176, 0.219, 0.701");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.1");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.015, 0.059, 0.322", "0.035, 0.071, 0.326", "0.121, 0.135, 0.361");
        }
      }
    }
  }
}
