/* ========================================================================== */
/* specify_c2_fall_first.lib  One-edge when groups, the falls first           */
/* ========================================================================== */

library (specify_c2_fall_first) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.02, 0.05, 0.12");
  }

  cell (avr_c2_x1) {
    area : 17.74;
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_fall (delay_3x4) {
          values ("0.0463, 0.0791, 0.1037, 0.1618", "0.0688, 0.1980, 0.2401, 0.3015", "0.1172, 0.3204, 0.4013, 0.5122");
        }
        fall_transition (delay_3x4) {
          values ("0.0277, 0.0651, 0.1022, 0.1803", "0.0419, 0.1092, 0.1498, 0.2217", "0.0812, 0.2291, 0.2809, 0.3788");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_3x4) {
          values ("0.0512, 0.0834, 0.1102, 0.1733", "0.0741, 0.2310, 0.2614, 0.3302", "0.1288, 0.3517, 0.4406, 0.5571");
        }
        rise_transition (delay_3x4) {
          values ("0.0301, 0.0722, 0.1143, 0.2012", "0.0455, 0.1208, 0.1669, 0.2475", "0.0897, 0.2533, 0.3105, 0.4188");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_fall (delay_3x4) {
          values ("0.0480, 0.0820, 0.1075, 0.1678", "0.0714, 0.2120, 0.2490, 0.3127", "0.1215, 0.3323, 0.4162, 0.5312");
        }
        fall_transition (delay_3x4) {
          values ("0.0287, 0.0675, 0.1060, 0.1870", "0.0435, 0.1133, 0.1554, 0.2300", "0.0842, 0.2376, 0.2913, 0.3929");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_3x4) {
          values ("0.0531, 0.0866, 0.1144, 0.1790", "0.0769, 0.2450, 0.2710, 0.3421", "0.1335, 0.3648, 0.4570, 0.5781");
        }
        rise_transition (delay_3x4) {
          values ("0.0312, 0.0749, 0.1186, 0.2088", "0.0472, 0.1253, 0.1731, 0.2568", "0.0930, 0.2628, 0.3221, 0.4345");
        }
      }
    }
    pin (A) { direction : input; capacitance : 0.0024; }
    pin (B) { direction : input; capacitance : 0.0023; }
  }
}
