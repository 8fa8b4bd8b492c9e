/* ========================================================================== */
/* specify_inv.lib  Liberty of three cells for the specify writer tests       */
/* ========================================================================== */

library (specify_inv) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.02, 0.05, 0.12");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.02, 0.05, 0.12");
  }

  /* tables with their own index_1 and index_2 */
  cell (avr_inv_x1) {
    area : 5.4432;
    cell_leakage_power : 63.0032;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 82.469; when : "A&!Y"; }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.13;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.03, 0.15, 0.5");
          index_2 ("0.002, 0.03, 0.06, 0.13");
          values ( \
            "0.0211, 0.0532, 0.0874, 0.1655", \
            "0.0397, 0.1274, 0.1719, 0.2438", \
            "0.0752, 0.2881, 0.3746, 0.4876" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.03, 0.15, 0.5");
          index_2 ("0.002, 0.03, 0.06, 0.13");
          values ( \
            "0.0126, 0.0608, 0.1215, 0.2671", \
            "0.0294, 0.1102, 0.1680, 0.2684", \
            "0.0404, 0.1286, 0.1827, 0.2770" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.03, 0.15, 0.5");
          index_2 ("0.002, 0.03, 0.06, 0.13");
          values ( \
            "0.0199, 0.0468, 0.0761, 0.1423", \
            "0.0381, 0.1186, 0.1553, 0.2137", \
            "0.0641, 0.2528, 0.3299, 0.4577" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.03, 0.15, 0.5");
          index_2 ("0.002, 0.03, 0.06, 0.13");
          values ( \
            "0.0104, 0.0511, 0.0983, 0.1989", \
            "0.0251, 0.0889, 0.1306, 0.2029", \
            "0.0359, 0.1089, 0.1497, 0.2176" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x4) {
          values ("0.0015, 0.0019, 0.0019, 0.0018", "0.0015, 0.0017, 0.0017, 0.0017", "0.0017, 0.0016, 0.0017, 0.0017");
        }
        fall_power (power_3x4) {
          values ("0.0015, 0.0020, 0.0019, 0.0019", "0.0014, 0.0017, 0.0018, 0.0018", "0.0016, 0.0017, 0.0017, 0.0017");
        }
      }
    }
    pin (A) { direction : input; capacitance : 0.0029; related_power_pin : VDD; related_ground_pin : VSS; }
  }

  /* tables with the indexes of their template only */
  cell (avr_lsup_x1) {
    area : 21.7728;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ("0.1402, 0.1733, 0.2121, 0.2988", \
                  "0.1987, 0.2317, 0.2706, 0.3570", \
                  "0.3105, 0.3449, 0.3851, 0.4733");
        }
        rise_transition (delay_3x4) {
          values ("0.0412, 0.0811, 0.1432, 0.2875", \
                  "0.0455, 0.0843, 0.1450, 0.2881", \
                  "0.0598, 0.0937, 0.1510, 0.2912");
        }
        cell_fall (delay_3x4) {
          values ("0.2101, 0.2455, 0.2863, 0.3741", \
                  "0.2688, 0.3042, 0.3451, 0.4329", \
                  "0.3872, 0.4230, 0.4641, 0.5522");
        }
        fall_transition (delay_3x4) {
          values ("0.0352, 0.0691, 0.1204, 0.2398", \
                  "0.0389, 0.0713, 0.1219, 0.2404", \
                  "0.0511, 0.0795, 0.1266, 0.2431");
        }
      }
    }
    pin (A) { direction : input; capacitance : 0.0031; }
  }

  /* no timing group */
  cell (avr_tie) {
    area : 5.4432;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (HI) { direction : output; function : "1"; }
    pin (LO) { direction : output; function : "0"; }
  }
}
