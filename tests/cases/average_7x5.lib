/* --------------------------------------------------------------------
   average_7x5.lib
   Tables of the averager cases, entries set for hand calculation
   -------------------------------------------------------------------- */
library (sg13g2_stdcell_typ_1p20V_25C) {
  comment : "plinth-sheets, run 20261221T000000Z-case-average";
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
  lu_table_template (delay_7x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  lu_table_template (width_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.00297;
      rise_capacitance : 0.00302;
      fall_capacitance : 0.00292;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00311;
      rise_capacitance : 0.00318;
      fall_capacitance : 0.00304;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ("0.020, 0.120, 0.220, 0.320, 0.420", "0.030, 0.131, 0.232, 0.333, 0.434", "0.040, 0.142, 0.244, 0.346, 0.448", "0.050, 0.153, 0.256, 0.359, 0.462", "0.060, 0.164, 0.268, 0.372, 0.476", "0.070, 0.175, 0.280, 0.385, 0.490", "0.080, 0.186, 0.292, 0.398, 0.504");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ("0.520, 0.620, 0.720, 0.820, 0.920", "0.530, 0.631, 0.732, 0.833, 0.934", "0.540, 0.642, 0.744, 0.846, 0.948", "0.550, 0.653, 0.756, 0.859, 0.962", "0.560, 0.664, 0.768, 0.872, 0.976", "0.570, 0.675, 0.780, 0.885, 0.990", "0.580, 0.686, 0.792, 0.898, 1.004");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 46.2672;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00294;
      rise_capacitance : 0.00296;
      fall_capacitance : 0.00292;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.120, 0.549, 2.105, 4.179");
        }
      }
    }
  }
}
