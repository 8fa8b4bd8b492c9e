library (avrel_typ_1p2V_3p3V_25C) {
  comment : "Written by avrel.characterise from ngspice runs on the netlists of signoff extract; not to be edited";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p2V_3p3V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  /* avr_inv_x1: decks and logs of this corner under build/char/typ_1p2V_3p3V_25C/avr_inv_x1 */
  cell (avr_inv_x1) {
    area : 17.7408;
    cell_leakage_power : 55.433;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 45.0826; when : "!A&Y"; }
    leakage_power () { value : 65.7834; when : "A&!Y"; }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197624, 0.0696676, 0.103666, 0.15973, 0.253472, 0.410072, 0.671378", \
            "0.0400673, 0.102829, 0.136948, 0.193104, 0.287162, 0.443941, 0.705147", \
            "0.0500597, 0.135687, 0.170377, 0.226582, 0.320335, 0.476854, 0.738217", \
            "0.0622593, 0.185638, 0.233529, 0.294024, 0.387909, 0.544281, 0.805516", \
            "0.0751333, 0.252019, 0.323053, 0.411792, 0.523194, 0.679686, 0.939993", \
            "0.0856622, 0.33439, 0.438357, 0.570441, 0.736581, 0.943252, 1.21118", \
            "0.0859825, 0.429962, 0.578104, 0.771057, 1.01802, 1.32759, 1.71021" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116081, 0.0821446, 0.13158, 0.213119, 0.34952, 0.577832, 0.957436", \
            "0.0291476, 0.0848383, 0.131721, 0.213192, 0.350183, 0.578337, 0.958915", \
            "0.0420482, 0.0984404, 0.138599, 0.214596, 0.349701, 0.57774, 0.95855", \
            "0.0622157, 0.138289, 0.170725, 0.233427, 0.354474, 0.57797, 0.959013", \
            "0.0942359, 0.205634, 0.249023, 0.304837, 0.401062, 0.595196, 0.959095", \
            "0.146576, 0.310428, 0.374893, 0.455162, 0.556792, 0.711035, 1.01497", \
            "0.235328, 0.470501, 0.566928, 0.687254, 0.839075, 1.02761, 1.27687" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197816, 0.0663014, 0.097926, 0.150115, 0.237288, 0.382629, 0.625229", \
            "0.042871, 0.101073, 0.132727, 0.184853, 0.272404, 0.4176, 0.660137", \
            "0.0561036, 0.135741, 0.16794, 0.220037, 0.307304, 0.452494, 0.695655", \
            "0.0746313, 0.190574, 0.235009, 0.291016, 0.378041, 0.523294, 0.765432", \
            "0.100308, 0.268494, 0.334716, 0.417447, 0.520484, 0.66538, 0.906744", \
            "0.135772, 0.375054, 0.473962, 0.597212, 0.752486, 0.943814, 1.19132", \
            "0.1864, 0.520893, 0.662674, 0.846463, 1.07753, 1.36624, 1.7213" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00987525, 0.0711056, 0.113791, 0.184459, 0.302451, 0.49995, 0.828127", \
            "0.025999, 0.0733146, 0.113836, 0.184566, 0.302717, 0.499989, 0.828782", \
            "0.0385791, 0.08609, 0.120302, 0.185107, 0.302723, 0.499961, 0.828426", \
            "0.0584504, 0.123937, 0.150181, 0.202169, 0.307319, 0.499417, 0.828455", \
            "0.0903703, 0.188699, 0.225134, 0.271611, 0.351406, 0.516933, 0.82892", \
            "0.142374, 0.29067, 0.346109, 0.415062, 0.500683, 0.624511, 0.883869", \
            "0.230743, 0.447886, 0.534258, 0.640091, 0.7699, 0.929373, 1.13794" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00550909, 0.00594521, 0.00597195, 0.00596716, 0.00592003, 0.00578931, 0.00520994", \
            "0.00546152, 0.00565149, 0.00572646, 0.00577283, 0.00579698, 0.00571744, 0.00519922", \
            "0.00568299, 0.00560823, 0.0056475, 0.00568555, 0.00567537, 0.00558003, 0.00508303", \
            "0.00627497, 0.00582089, 0.00571649, 0.00568092, 0.00561862, 0.00547414, 0.00498038", \
            "0.00766664, 0.00654606, 0.00633561, 0.00607023, 0.00580493, 0.00548185, 0.00485538", \
            "0.0107323, 0.00855509, 0.00800559, 0.00750005, 0.00694313, 0.00617272, 0.00505911", \
            "0.017226, 0.0135092, 0.0123738, 0.0111742, 0.0100012, 0.00889925, 0.00677246" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000947123, -0.000444043, -0.000397246, -0.000366429, -0.000346219, -0.000334073, -0.000326015", \
            "-0.00107345, -0.000734335, -0.000618866, -0.000522215, -0.000449562, -0.000400879, -0.000368315", \
            "-0.000870895, -0.000809144, -0.000708911, -0.000606614, -0.000513136, -0.000446959, -0.000398433", \
            "-0.000304997, -0.000682512, -0.000679284, -0.000626634, -0.000559603, -0.000487804, -0.000430316", \
            "0.00105526, -1.2287e-07, -0.000192398, -0.000318225, -0.000388637, -0.000402175, -0.000375154", \
            "0.00409414, 0.00196619, 0.00144144, 0.000960658, 0.000535857, 0.000215628, 6.1249e-05", \
            "0.0105639, 0.00691948, 0.00575925, 0.00467471, 0.00366607, 0.00262224, 0.00176063" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00454509;
      rise_capacitance : 0.00454524;
      fall_capacitance : 0.00454494;
    }
  }
  /* avr_tie: decks and logs of this corner under build/char/typ_1p2V_3p3V_25C/avr_tie */
  cell (avr_tie) {
    area : 17.7408;
    cell_leakage_power : 21.0519;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  /* avr_lsup_x1: decks and logs of this corner under build/char/typ_1p2V_3p3V_25C/avr_lsup_x1 */
  cell (avr_lsup_x1) {
    area : 186.278;
    cell_leakage_power : 102.162;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VDDH) { voltage_name : VDDH; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 28.9632; when : "!A&!X"; }
    leakage_power () { value : 175.36; when : "A&X"; }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.439516, 0.616709, 0.723796, 0.903107, 1.20525, 1.70605, 2.53841", \
            "0.478519, 0.65572, 0.762825, 0.942124, 1.24429, 1.74511, 2.57734", \
            "0.517989, 0.6952, 0.80225, 0.981623, 1.28372, 1.78452, 2.61688", \
            "0.599217, 0.776399, 0.883485, 1.06279, 1.36484, 1.86559, 2.69782", \
            "0.767998, 0.945179, 1.05221, 1.23125, 1.53303, 2.03349, 2.86579", \
            "1.11908, 1.29512, 1.40111, 1.5787, 1.87847, 2.377, 3.2077", \
            "1.77944, 1.96691, 2.0725, 2.24525, 2.53922, 3.03176, 3.85702" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0921997, 0.2915, 0.437323, 0.688348, 1.11321, 1.82153, 3.00683", \
            "0.0922001, 0.291408, 0.437333, 0.688338, 1.11334, 1.82171, 3.00504", \
            "0.0921962, 0.291262, 0.437312, 0.688267, 1.11322, 1.82106, 3.00335", \
            "0.0921758, 0.291382, 0.43737, 0.688321, 1.11334, 1.82133, 3.00724", \
            "0.0921735, 0.291405, 0.437291, 0.68837, 1.11337, 1.82116, 3.00635", \
            "0.0925242, 0.291846, 0.437903, 0.688622, 1.11354, 1.8219, 3.00858", \
            "0.125174, 0.315399, 0.453244, 0.694631, 1.11456, 1.8212, 3.00673" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.34786, 1.52789, 1.61427, 1.73178, 1.89311, 2.11709, 2.43488", \
            "1.37036, 1.55038, 1.63671, 1.75434, 1.91561, 2.13971, 2.45737", \
            "1.39525, 1.57513, 1.6614, 1.77899, 1.94033, 2.1643, 2.48212", \
            "1.435, 1.61482, 1.70117, 1.81867, 1.98008, 2.20385, 2.5218", \
            "1.48322, 1.66305, 1.74929, 1.86684, 2.02823, 2.2522, 2.57011", \
            "1.55065, 1.73033, 1.81657, 1.9342, 2.09547, 2.31938, 2.6374", \
            "1.68232, 1.86451, 1.95222, 2.07115, 2.23365, 2.45876, 2.77721" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228973, 0.343946, 0.399248, 0.47803, 0.598154, 0.785133, 1.08622", \
            "0.228976, 0.343566, 0.399227, 0.478032, 0.597863, 0.785226, 1.08654", \
            "0.228952, 0.344184, 0.398838, 0.47805, 0.597871, 0.785411, 1.08657", \
            "0.228883, 0.344178, 0.399205, 0.478076, 0.598015, 0.785609, 1.08666", \
            "0.228944, 0.344182, 0.398909, 0.478215, 0.597878, 0.785458, 1.08692", \
            "0.228931, 0.344202, 0.39888, 0.478066, 0.597911, 0.785543, 1.08677", \
            "0.242389, 0.357699, 0.412499, 0.489876, 0.608144, 0.792872, 1.09156" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20469, 0.185669, 0.182498, 0.179416, 0.177014, 0.174979, 0.171968", \
            "0.203716, 0.184702, 0.181523, 0.178438, 0.176041, 0.17403, 0.171329", \
            "0.203559, 0.184548, 0.181357, 0.178259, 0.17585, 0.173851, 0.171105", \
            "0.204093, 0.185073, 0.181883, 0.178742, 0.176272, 0.174195, 0.171475", \
            "0.207466, 0.188445, 0.185193, 0.181885, 0.179138, 0.176849, 0.173942", \
            "0.226222, 0.206289, 0.202199, 0.197642, 0.193293, 0.189375, 0.185283", \
            "0.290985, 0.259853, 0.252912, 0.245003, 0.236489, 0.228047, 0.219874" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.422368, 0.375264, 0.357146, 0.338178, 0.320657, 0.309344, 0.298366", \
            "0.420243, 0.373352, 0.355421, 0.336567, 0.318929, 0.307222, 0.296151", \
            "0.419308, 0.372624, 0.354844, 0.336062, 0.318299, 0.306299, 0.295162", \
            "0.4186, 0.37241, 0.35484, 0.336095, 0.318108, 0.305647, 0.294413", \
            "0.417661, 0.372454, 0.355066, 0.336163, 0.317736, 0.304568, 0.293194", \
            "0.417036, 0.372714, 0.355133, 0.335763, 0.316795, 0.302908, 0.291373", \
            "0.433678, 0.387166, 0.368183, 0.347133, 0.326403, 0.310644, 0.297934" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0201607;
      rise_capacitance : 0.0224448;
      fall_capacitance : 0.0178767;
    }
  }
}
