/* --------------------------------------------------------------------
   compare_b.lib
   Library B of the comparison cases, tables set for hand calculation
   -------------------------------------------------------------------- */
library (sg13g2_stdcell_typ_1p50V_25C) {
  comment : "plinth-sheets, run 20261221T000000Z-case-b";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  operating_conditions (sg13g2_stdcell_typ_1p50V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p50V_25C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.05");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0032;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0029;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.041, 0.090", "0.030, 0.150");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.036, 0.128", "0.048, 0.153");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3, 0.4");
          index_2 ("0.01, 0.03, 0.04");
          values ("0.060, 0.110, 0.140", "0.090, 0.150, 0.185", "0.105, 0.172, 0.214");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.027, 0.099", "0.045, 0.117");
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 14.5152;
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0025;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.0060;
      rise_capacitance : 0.0060;
      fall_capacitance : 0.0060;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00485;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.0052;
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.0055, 0.0145");
          values ("0.070, 0.090", "-0.381, 0.050");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.0055, 0.0145");
          values ("0.045, 0.081", "0.063, 0.099");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.0062, 0.0152");
          values ("0.054, 0.090", "0.072, 0.108");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.0062, 0.0152");
          values ("0.081, 0.099", "0.063, 0.0855");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.0055, 0.0145");
          values ("0.030, 0.030", "0.060, 0.060");
        }
      }
    }
  }
}
