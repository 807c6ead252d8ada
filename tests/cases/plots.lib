/* ----------------------------------------------------------------------
   plots.lib
   Invented written-style library for the table plot tests
   ---------------------------------------------------------------------- */
/* Entry 0.ATRC is arc A, table T, row R and column C. */
library (sg13g2_stdcell_case_1p20V_25C) {
  comment : "plinth-sheets, run case";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.9");
    index_2 ("0.001, 0.004, 0.016, 0.064");
  }
  lu_table_template (delay_3x4_rise) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.2, 1.1");
    index_2 ("0.0051, 0.0081, 0.0201, 0.0681");
  }
  lu_table_template (delay_3x4_fall) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.2, 1.1");
    index_2 ("0.0056, 0.0086, 0.0206, 0.0686");
  }
  cell (case_xnor2) {
    area : 10.89;
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      max_capacitance : 0.064;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.1111, 0.1112, 0.1113, 0.1114", "0.1121, 0.1122, 0.1123, 0.1124", "0.1131, 0.1132, 0.1133, 0.1134");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.1211, 0.1212, 0.1213, 0.1214", "0.1221, 0.1222, 0.1223, 0.1224", "0.1231, 0.1232, 0.1233, 0.1234");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.1311, 0.1312, 0.1313, 0.1314", "0.1321, 0.1322, 0.1323, 0.1324", "0.1331, 0.1332, 0.1333, 0.1334");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.1411, 0.1412, 0.1413, 0.1414", "0.1421, 0.1422, 0.1423, 0.1424", "0.1431, 0.1432, 0.1433, 0.1434");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.2111, 0.2112, 0.2113, 0.2114", "0.2121, 0.2122, 0.2123, 0.2124", "0.2131, 0.2132, 0.2133, 0.2134");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.2211, 0.2212, 0.2213, 0.2214", "0.2221, 0.2222, 0.2223, 0.2224", "0.2231, 0.2232, 0.2233, 0.2234");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.2311, 0.2312, 0.2313, 0.2314", "0.2321, 0.2322, 0.2323, 0.2324", "0.2331, 0.2332, 0.2333, 0.2334");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.2411, 0.2412, 0.2413, 0.2414", "0.2421, 0.2422, 0.2423, 0.2424", "0.2431, 0.2432, 0.2433, 0.2434");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.3111, 0.3112, 0.3113, 0.3114", "0.3121, 0.3122, 0.3123, 0.3124", "0.3131, 0.3132, 0.3133, 0.3134");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.3211, 0.3212, 0.3213, 0.3214", "0.3221, 0.3222, 0.3223, 0.3224", "0.3231, 0.3232, 0.3233, 0.3234");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.3311, 0.3312, 0.3313, 0.3314", "0.3321, 0.3322, 0.3323, 0.3324", "0.3331, 0.3332, 0.3333, 0.3334");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.3411, 0.3412, 0.3413, 0.3414", "0.3421, 0.3422, 0.3423, 0.3424", "0.3431, 0.3432, 0.3433, 0.3434");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.4111, 0.4112, 0.4113, 0.4114", "0.4121, 0.4122, 0.4123, 0.4124", "0.4131, 0.4132, 0.4133, 0.4134");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.4211, 0.4212, 0.4213, 0.4214", "0.4221, 0.4222, 0.4223, 0.4224", "0.4231, 0.4232, 0.4233, 0.4234");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.4311, 0.4312, 0.4313, 0.4314", "0.4321, 0.4322, 0.4323, 0.4324", "0.4331, 0.4332, 0.4333, 0.4334");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.15, 0.9");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.4411, 0.4412, 0.4413, 0.4414", "0.4421, 0.4422, 0.4423, 0.4424", "0.4431, 0.4432, 0.4433, 0.4434");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0051;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0046;
    }
  }
  cell (case_ebufn) {
    area : 18.14;
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      max_capacitance : 0.064;
      capacitance : 0.00435;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0046;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_rise) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0051, 0.0081, 0.0201, 0.0681");
          values ("0.5111, 0.5112, 0.5113, 0.5114", "0.5121, 0.5122, 0.5123, 0.5124", "0.5131, 0.5132, 0.5133, 0.5134");
        }
        cell_fall (delay_3x4_fall) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0056, 0.0086, 0.0206, 0.0686");
          values ("0.5211, 0.5212, 0.5213, 0.5214", "0.5221, 0.5222, 0.5223, 0.5224", "0.5231, 0.5232, 0.5233, 0.5234");
        }
        rise_transition (delay_3x4_rise) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0051, 0.0081, 0.0201, 0.0681");
          values ("0.5311, 0.5312, 0.5313, 0.5314", "0.5321, 0.5322, 0.5323, 0.5324", "0.5331, 0.5332, 0.5333, 0.5334");
        }
        fall_transition (delay_3x4_fall) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0056, 0.0086, 0.0206, 0.0686");
          values ("0.5411, 0.5412, 0.5413, 0.5414", "0.5421, 0.5422, 0.5423, 0.5424", "0.5431, 0.5432, 0.5433, 0.5434");
        }
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x4_rise) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0051, 0.0081, 0.0201, 0.0681");
          values ("0.6111, 0.6112, 0.6113, 0.6114", "0.6121, 0.6122, 0.6123, 0.6124", "0.6131, 0.6132, 0.6133, 0.6134");
        }
        cell_fall (delay_3x4_fall) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0056, 0.0086, 0.0206, 0.0686");
          values ("0.6211, 0.6212, 0.6213, 0.6214", "0.6221, 0.6222, 0.6223, 0.6224", "0.6231, 0.6232, 0.6233, 0.6234");
        }
        rise_transition (delay_3x4_rise) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0051, 0.0081, 0.0201, 0.0681");
          values ("0.6311, 0.6312, 0.6313, 0.6314", "0.6321, 0.6322, 0.6323, 0.6324", "0.6331, 0.6332, 0.6333, 0.6334");
        }
        fall_transition (delay_3x4_fall) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0056, 0.0086, 0.0206, 0.0686");
          values ("0.6411, 0.6412, 0.6413, 0.6414", "0.6421, 0.6422, 0.6423, 0.6424", "0.6431, 0.6432, 0.6433, 0.6434");
        }
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : end_edge;
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x4_rise) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0051, 0.0081, 0.0201, 0.0681");
          values ("0.7111, 0.7112, 0.7113, 0.7114", "0.7121, 0.7122, 0.7123, 0.7124", "0.7131, 0.7132, 0.7133, 0.7134");
        }
        cell_fall (delay_3x4_fall) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0056, 0.0086, 0.0206, 0.0686");
          values ("0.7211, 0.7212, 0.7213, 0.7214", "0.7221, 0.7222, 0.7223, 0.7224", "0.7231, 0.7232, 0.7233, 0.7234");
        }
        rise_transition (delay_3x4_rise) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0051, 0.0081, 0.0201, 0.0681");
          values ("0.7311, 0.7312, 0.7313, 0.7314", "0.7321, 0.7322, 0.7323, 0.7324", "0.7331, 0.7332, 0.7333, 0.7334");
        }
        fall_transition (delay_3x4_fall) {
          index_1 ("0.03, 0.2, 1.1");
          index_2 ("0.0056, 0.0086, 0.0206, 0.0686");
          values ("0.7411, 0.7412, 0.7413, 0.7414", "0.7421, 0.7422, 0.7423, 0.7424", "0.7431, 0.7432, 0.7433, 0.7434");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.0054;
    }
  }
}
