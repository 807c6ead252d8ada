/* ----------------------------------------------------------------------
   ebufn.lib
   An invented three-state buffer for reader and writer tests
   ---------------------------------------------------------------------- */
library (case_three_state) {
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
  cell (case_ebufn) {
    area : 9.07;
    cell_footprint : "ebufn";
    pin (A) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0063;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      max_capacitance : 0.08;
      capacitance : 0.005;
      rise_capacitance : 0.004;
      fall_capacitance : 0.006;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.031, 0.041, 0.051", "0.062, 0.072, 0.082", "0.093, 0.103, 0.113");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.034, 0.044, 0.054", "0.068, 0.078, 0.088", "0.102, 0.112, 0.122");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.037, 0.047, 0.057", "0.074, 0.084, 0.094", "0.111, 0.121, 0.131");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.04, 0.05, 0.06", "0.08, 0.09, 0.1", "0.12, 0.13, 0.14");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "TE_B == 1'b0";
        sdf_edges : both_edges;
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!TE_B";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.029, 0.039, 0.049", "0.058, 0.068, 0.078", "0.087, 0.097, 0.107");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.032, 0.042, 0.052", "0.064, 0.074, 0.084", "0.096, 0.106, 0.116");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.035, 0.045, 0.055", "0.07, 0.08, 0.09", "0.105, 0.115, 0.125");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.038, 0.048, 0.058", "0.076, 0.086, 0.096", "0.114, 0.124, 0.134");
        }
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.021, 0.031, 0.041", "0.042, 0.052, 0.062", "0.063, 0.073, 0.083");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.024, 0.034, 0.044", "0.048, 0.058, 0.068", "0.072, 0.082, 0.092");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.027, 0.037, 0.047", "0.054, 0.064, 0.074", "0.081, 0.091, 0.101");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.03, 0.04, 0.05", "0.06, 0.07, 0.08", "0.09, 0.1, 0.11");
        }
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.035, 0.045, 0.055", "0.07, 0.08, 0.09", "0.105, 0.115, 0.125");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.038, 0.048, 0.058", "0.076, 0.086, 0.096", "0.114, 0.124, 0.134");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.041, 0.051, 0.061", "0.082, 0.092, 0.102", "0.123, 0.133, 0.143");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.044, 0.054, 0.064", "0.088, 0.098, 0.108", "0.132, 0.142, 0.152");
        }
      }
    }
  }
}
