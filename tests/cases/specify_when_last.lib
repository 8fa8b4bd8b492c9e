/* ========================================================================== */
/* specify_when_last.lib  Two when groups of one pair, a larger rise last     */
/* ========================================================================== */

library (specify_when) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.02, 0.05, 0.12");
  }

  cell (specify_xor2) {
    area : 12.7;
    pin (Y) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x4) {
          values ("0.0211, 0.0532, 0.0874, 0.1655", "0.0397, 0.1274, 0.1719, 0.2438", "0.0752, 0.2881, 0.3746, 0.4876");
        }
        cell_fall (delay_3x4) {
          values ("0.0199, 0.0468, 0.0761, 0.1423", "0.0381, 0.1186, 0.1553, 0.2137", "0.0641, 0.2528, 0.3299, 0.4577");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x4) {
          values ("0.0211, 0.0532, 0.0874, 0.1655", "0.0397, 0.1412, 0.1719, 0.2438", "0.0752, 0.2881, 0.3746, 0.4876");
        }
        cell_fall (delay_3x4) {
          values ("0.0199, 0.0468, 0.0761, 0.1423", "0.0381, 0.1003, 0.1553, 0.2137", "0.0641, 0.2528, 0.3299, 0.4577");
        }
      }
    }
    pin (A) { direction : input; capacitance : 0.0031; }
    pin (B) { direction : input; capacitance : 0.0029; }
  }
}
