/* ----------------------------------------------------------------------
   disable_kit.lib
   An invented kit library with the same disable arc
   ---------------------------------------------------------------------- */
library (case_disable_kit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_derate_from_library : 1;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.001, 0.046, 0.114");
  }
  cell (case_ebufn) {
    area : 9.07;
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.004;
      fall_capacitance : 0.006;
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.6");
          index_2 ("0.005, 0.05, 0.118");
          values ("0.025, 0.030, 0.032", "0.084, 0.088, 0.090");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.02, 0.6");
          index_2 ("0.005, 0.05, 0.118");
          values ("0.025, 0.030, 0.032", "0.084, 0.088, 0.090");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.6");
          index_2 ("0.007, 0.052, 0.12");
          values ("0.0125, 0.015, 0.016", "0.040, 0.042, 0.046");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.02, 0.6");
          index_2 ("0.007, 0.052, 0.12");
          values ("0.0125, 0.015, 0.016", "0.040, 0.042, 0.046");
        }
      }
    }
  }
}
