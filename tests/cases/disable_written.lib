/* ----------------------------------------------------------------------
   disable_written.lib
   An invented written library with one disable arc
   ---------------------------------------------------------------------- */
library (case_disable_written) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_derate_from_library : 1;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.9");
    index_2 ("0.001, 0.012, 0.08");
  }
  cell (case_ebufn) {
    area : 9.07;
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
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.020, 0.024, 0.030", "0.040, 0.046, 0.056", "0.100, 0.110, 0.130");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.010, 0.012, 0.015", "0.020, 0.023, 0.028", "0.050, 0.055, 0.065");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.005, 0.016, 0.084");
          values ("0.020, 0.024, 0.030", "0.040, 0.046, 0.056", "0.100, 0.110, 0.130");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.007, 0.018, 0.086");
          values ("0.010, 0.012, 0.015", "0.020, 0.023, 0.028", "0.050, 0.055, 0.065");
        }
      }
    }
  }
}
