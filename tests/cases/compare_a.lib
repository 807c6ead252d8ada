/* --------------------------------------------------------------------
   compare_a.lib
   Library A of the comparison cases, tables set for hand calculation
   -------------------------------------------------------------------- */
library (sg13g2_stdcell_typ_1p20V_25C) {
  comment : "plinth-sheets, run 20261221T000000Z-case-a";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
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
      capacitance : 0.0030;
      rise_capacitance : 0.0031;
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
          values ("0.050, 0.120", "0.039, 0.200");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.040, 0.160", "0.060, 0.180");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.35");
          index_2 ("0.01, 0.035");
          values ("0.050, 0.100", "0.080, 0.160");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.030, 0.110", "0.050, 0.130");
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.0030;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0030;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0030;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0030;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.050, 0.120", "0.070, 0.200");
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
      capacitance : 0.0045;
      rise_capacitance : 0.004;
      fall_capacitance : 0.005;
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.014");
          values ("0.080, 0.100", "-0.043, 0.060");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.014");
          values ("0.050, 0.090", "0.070, 0.110");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.006, 0.015");
          values ("0.060, 0.100", "0.080, 0.120");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.006, 0.015");
          values ("0.090, 0.110", "0.070, 0.095");
        }
      }
    }
  }
}
