/* ----------------------------------------------------------------------
   a221oi_1.lib
   Invented a221oi, five when arcs and one default
   ---------------------------------------------------------------------- */
library (case_a221oi) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.6");
    index_2 ("0.002, 0.04");
  }
  cell (sg13g2_a221oi_1) {
    area : 12.7;
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1) { direction : input; }
    pin (B2) { direction : input; }
    pin (C1) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+(B1*B2)+C1)";
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A1 * !A2 * !B1 * !B2)";
        cell_rise (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.04, 0.13", "0.09, 0.21"); }
        cell_fall (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.047, 0.137", "0.097, 0.217"); }
        rise_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.054, 0.144", "0.104, 0.224"); }
        fall_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.061, 0.151", "0.111, 0.231"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * A2 * !B1 * !B2)";
        cell_rise (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.051, 0.141", "0.101, 0.221"); }
        cell_fall (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.058, 0.148", "0.108, 0.228"); }
        rise_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.065, 0.155", "0.115, 0.235"); }
        fall_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.072, 0.162", "0.122, 0.242"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * !A2 * B1 * !B2)";
        cell_rise (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.062, 0.152", "0.112, 0.232"); }
        cell_fall (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.069, 0.159", "0.119, 0.239"); }
        rise_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.076, 0.166", "0.126, 0.246"); }
        fall_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.083, 0.173", "0.133, 0.253"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * !A2 * !B1 * B2)";
        cell_rise (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.073, 0.163", "0.123, 0.243"); }
        cell_fall (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.08, 0.17", "0.13, 0.25"); }
        rise_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.087, 0.177", "0.137, 0.257"); }
        fall_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.094, 0.184", "0.144, 0.264"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * !A2 * !B1 * !B2)";
        cell_rise (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.084, 0.174", "0.134, 0.254"); }
        cell_fall (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.091, 0.181", "0.141, 0.261"); }
        rise_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.098, 0.188", "0.148, 0.268"); }
        fall_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.105, 0.195", "0.155, 0.275"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.095, 0.185", "0.145, 0.265"); }
        cell_fall (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.102, 0.192", "0.152, 0.272"); }
        rise_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.109, 0.199", "0.159, 0.279"); }
        fall_transition (delay_2x2) { index_1 ("0.05, 0.6"); index_2 ("0.002, 0.04"); values ("0.116, 0.206", "0.166, 0.286"); }
      }
    }
  }
}
