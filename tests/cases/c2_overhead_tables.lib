/* ========================================================================== */
/* c2_overhead_tables.lib  Small delay and energy tables of avr_c2_x1         */
/* ========================================================================== */

library (c2_overhead_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  default_operating_conditions : typ_1p2V_3p3V_25C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.021");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.021");
  }

  cell (avr_c2_x1) {
    pin (Y) {
      direction : output;

      /* rising Y from A, on the template's grid */
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          values ( \
            "0.2, 0.4", \
            "0.3, 0.6" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) {
          values ( \
            "0.07, 0.09", \
            "0.08, 0.1" \
          );
        }
      }

      /* falling Y from A, on a grid of its own */
      timing () {
        related_pin : "A";
        when : "!B";
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.005, 0.025");
          values ( \
            "0.3, 0.5", \
            "0.4, 0.8" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_2x2) {
          values ( \
            "0.09, 0.11", \
            "0.1, 0.12" \
          );
        }
      }
    }
  }
}
