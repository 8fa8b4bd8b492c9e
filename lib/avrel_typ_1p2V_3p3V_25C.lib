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
    area : 230.63;
    cell_leakage_power : 41.0927;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VDDH) { voltage_name : VDDH; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 28.9628; when : "!A&!X"; }
    leakage_power () { value : 53.2226; when : "A&X"; }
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
            "0.450588, 0.627565, 0.735817, 0.91597, 1.21954, 1.72167, 2.55445", \
            "0.489696, 0.666684, 0.774936, 0.955063, 1.25871, 1.76089, 2.59374", \
            "0.529268, 0.706272, 0.814509, 0.99463, 1.29826, 1.80048, 2.63349", \
            "0.610637, 0.787671, 0.895921, 1.07604, 1.37958, 1.88178, 2.71485", \
            "0.779584, 0.956786, 1.06498, 1.24486, 1.54805, 2.04997, 2.88297", \
            "1.13216, 1.30847, 1.41559, 1.59367, 1.89448, 2.39423, 3.22563", \
            "1.80083, 1.98663, 2.09366, 2.2664, 2.56027, 3.053, 3.87861" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107304, 0.307401, 0.452839, 0.703734, 1.12788, 1.83471, 3.02033", \
            "0.107234, 0.307347, 0.45283, 0.703536, 1.12788, 1.83428, 3.01944", \
            "0.107282, 0.307469, 0.452839, 0.703513, 1.12786, 1.83455, 3.01721", \
            "0.107338, 0.307376, 0.452935, 0.70377, 1.12788, 1.83455, 3.02078", \
            "0.10739, 0.307676, 0.453135, 0.703817, 1.12791, 1.83497, 3.01529", \
            "0.108413, 0.308733, 0.453862, 0.703943, 1.12756, 1.83429, 3.01726", \
            "0.148447, 0.33615, 0.472057, 0.711013, 1.12795, 1.83351, 3.02001" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.407, 1.57782, 1.66269, 1.77935, 1.94047, 2.1648, 2.48381", \
            "1.42865, 1.59953, 1.68447, 1.8013, 1.96238, 2.18661, 2.50574", \
            "1.45409, 1.62461, 1.70957, 1.82637, 1.9875, 2.21169, 2.53084", \
            "1.4946, 1.66479, 1.74966, 1.86642, 2.02763, 2.25173, 2.57087", \
            "1.55156, 1.72162, 1.80646, 1.92305, 2.08429, 2.30861, 2.62749", \
            "1.62656, 1.79625, 1.88106, 1.99766, 2.15872, 2.38286, 2.70189", \
            "1.76582, 1.93673, 2.02202, 2.13922, 2.30071, 2.52506, 2.84405" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.265897, 0.370299, 0.42378, 0.501972, 0.620755, 0.80799, 1.10966", \
            "0.265383, 0.370388, 0.423876, 0.501693, 0.620805, 0.80797, 1.10932", \
            "0.265841, 0.370424, 0.423618, 0.501694, 0.620752, 0.808045, 1.10943", \
            "0.265854, 0.370362, 0.423818, 0.501695, 0.620755, 0.807954, 1.10903", \
            "0.265768, 0.370159, 0.423743, 0.501693, 0.620632, 0.80788, 1.10919", \
            "0.264928, 0.369947, 0.423508, 0.501573, 0.620416, 0.80752, 1.10884", \
            "0.277403, 0.380725, 0.433069, 0.510024, 0.627511, 0.812132, 1.11189" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.240979, 0.223704, 0.220875, 0.218483, 0.216429, 0.214768, 0.211669", \
            "0.240034, 0.22278, 0.219932, 0.217555, 0.215531, 0.213818, 0.210807", \
            "0.239917, 0.222663, 0.219811, 0.217435, 0.215404, 0.213818, 0.210448", \
            "0.240579, 0.223272, 0.220459, 0.218036, 0.21594, 0.214339, 0.211205", \
            "0.244151, 0.226818, 0.223889, 0.221258, 0.218872, 0.217073, 0.214154", \
            "0.26159, 0.24293, 0.239038, 0.234992, 0.230905, 0.227445, 0.223359", \
            "0.323759, 0.291948, 0.28486, 0.277168, 0.268782, 0.26037, 0.25223" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.442717, 0.391758, 0.370564, 0.346841, 0.323076, 0.302961, 0.28794", \
            "0.440931, 0.390003, 0.368833, 0.345123, 0.321361, 0.301249, 0.286241", \
            "0.440441, 0.389466, 0.368308, 0.344598, 0.320833, 0.300742, 0.285736", \
            "0.440284, 0.389285, 0.368124, 0.344426, 0.320682, 0.300606, 0.285612", \
            "0.440644, 0.389689, 0.368553, 0.344868, 0.32115, 0.301123, 0.286146", \
            "0.440215, 0.389355, 0.368253, 0.344606, 0.320925, 0.30099, 0.28609", \
            "0.451901, 0.39986, 0.378026, 0.353445, 0.328802, 0.307986, 0.292339" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0121634;
      rise_capacitance : 0.0127556;
      fall_capacitance : 0.0115712;
    }
  }
  /* avr_lsup_dcvs_x1: decks and logs of this corner under build/char/typ_1p2V_3p3V_25C/avr_lsup_dcvs_x1 */
  cell (avr_lsup_dcvs_x1) {
    area : 217.325;
    cell_leakage_power : 41.1503;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VDDH) { voltage_name : VDDH; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 29.0204; when : "!A&!X"; }
    leakage_power () { value : 53.2802; when : "A&X"; }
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
            "0.528572, 0.71842, 0.829693, 1.00765, 1.30561, 1.8027, 2.63282", \
            "0.567883, 0.757764, 0.869009, 1.04696, 1.34497, 1.84205, 2.67225", \
            "0.608001, 0.79785, 0.909127, 1.08711, 1.38508, 1.8822, 2.71223", \
            "0.691285, 0.881237, 0.992547, 1.17048, 1.46841, 1.96546, 2.79572", \
            "0.866754, 1.05707, 1.16844, 1.34624, 1.64388, 2.14069, 2.97077", \
            "1.23907, 1.42939, 1.54016, 1.71692, 2.01302, 2.50813, 3.33688", \
            "2.01583, 2.20239, 2.30953, 2.48115, 2.77108, 3.25948, 4.08177" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137109, 0.334865, 0.472904, 0.711178, 1.12578, 1.83288, 3.01965", \
            "0.137053, 0.334748, 0.472827, 0.711111, 1.12612, 1.82973, 3.01928", \
            "0.137176, 0.3349, 0.472671, 0.711207, 1.12624, 1.83122, 3.01984", \
            "0.137427, 0.335004, 0.473141, 0.711249, 1.12611, 1.83257, 3.02002", \
            "0.138412, 0.335753, 0.473513, 0.711442, 1.12633, 1.83153, 3.02103", \
            "0.139881, 0.336393, 0.473713, 0.711369, 1.12626, 1.8309, 3.02021", \
            "0.161448, 0.342895, 0.476917, 0.712158, 1.12546, 1.83302, 3.0197" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.20576, 1.35857, 1.43317, 1.5356, 1.67778, 1.87841, 2.1693", \
            "1.22827, 1.38107, 1.45578, 1.55817, 1.70045, 1.90115, 2.19199", \
            "1.24932, 1.4017, 1.4764, 1.57878, 1.7211, 1.92175, 2.21269", \
            "1.2809, 1.43291, 1.50755, 1.60985, 1.75216, 1.95288, 2.24369", \
            "1.31956, 1.47147, 1.54604, 1.64834, 1.79061, 1.99131, 2.28219", \
            "1.35915, 1.51066, 1.5852, 1.68747, 1.82968, 2.03034, 2.32117", \
            "1.41732, 1.56955, 1.64437, 1.74692, 1.88959, 2.09092, 2.38222" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204189, 0.296804, 0.345118, 0.417097, 0.529571, 0.709317, 1.00937", \
            "0.204183, 0.296929, 0.345154, 0.417121, 0.529674, 0.709811, 1.0092", \
            "0.20417, 0.29677, 0.345148, 0.416845, 0.529721, 0.709245, 1.00929", \
            "0.204263, 0.296755, 0.345225, 0.417008, 0.529662, 0.709811, 1.00924", \
            "0.204185, 0.296853, 0.344986, 0.417158, 0.529659, 0.709267, 1.00915", \
            "0.203866, 0.296504, 0.344806, 0.416926, 0.529266, 0.709209, 1.00887", \
            "0.20642, 0.299486, 0.347508, 0.419834, 0.531593, 0.71181, 1.01035" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.294575, 0.264616, 0.259152, 0.253841, 0.249459, 0.245634, 0.241878", \
            "0.294019, 0.264054, 0.258586, 0.253287, 0.248901, 0.245264, 0.241392", \
            "0.294221, 0.264249, 0.258788, 0.253472, 0.249021, 0.245398, 0.241194", \
            "0.295765, 0.265697, 0.260228, 0.254873, 0.25043, 0.246713, 0.242941", \
            "0.302106, 0.271749, 0.266216, 0.260733, 0.255965, 0.252063, 0.248246", \
            "0.323948, 0.293204, 0.287217, 0.280937, 0.274976, 0.269709, 0.264716", \
            "0.398243, 0.362314, 0.353746, 0.344073, 0.333599, 0.322928, 0.313025" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.424057, 0.378581, 0.361645, 0.344132, 0.328137, 0.316119, 0.30707", \
            "0.421208, 0.375757, 0.358852, 0.341357, 0.325397, 0.313402, 0.304358", \
            "0.420137, 0.374594, 0.357689, 0.3402, 0.324281, 0.312295, 0.30327", \
            "0.419401, 0.373778, 0.356875, 0.339389, 0.323504, 0.311552, 0.302526", \
            "0.417794, 0.372234, 0.355356, 0.337906, 0.322105, 0.310212, 0.301209", \
            "0.413256, 0.36776, 0.350884, 0.333448, 0.317794, 0.306008, 0.297102", \
            "0.414676, 0.369169, 0.352188, 0.33461, 0.318834, 0.306916, 0.297918" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00882829;
      rise_capacitance : 0.00948224;
      fall_capacitance : 0.00817434;
    }
  }
  /* avr_c2_x1: decks and logs of this corner under build/char/typ_1p2V_3p3V_25C/avr_c2_x1 */
  cell (avr_c2_x1) {
    area : 97.5744;
    cell_leakage_power : 270.728;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 283.239; when : "!A&!B&!Y"; }
    leakage_power () { value : 288.96; when : "!A&B&!Y"; }
    leakage_power () { value : 307.516; when : "!A&B&Y"; }
    leakage_power () { value : 283.257; when : "A&!B&!Y"; }
    leakage_power () { value : 259.288; when : "A&!B&Y"; }
    leakage_power () { value : 202.109; when : "A&B&Y"; }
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.224944, 0.401774, 0.509685, 0.686499, 0.985624, 1.48545, 2.31428", \
            "0.257311, 0.434112, 0.542406, 0.719677, 1.01916, 1.51899, 2.34799", \
            "0.291609, 0.467954, 0.576377, 0.754024, 1.05399, 1.55423, 2.38324", \
            "0.36032, 0.534943, 0.643211, 0.821055, 1.12148, 1.62214, 2.45165", \
            "0.485313, 0.655158, 0.762643, 0.940048, 1.24029, 1.74119, 2.57103", \
            "0.696972, 0.860457, 0.965882, 1.14172, 1.44093, 1.94145, 2.77057", \
            "1.05003, 1.20893, 1.31288, 1.48674, 1.78321, 2.28107, 3.11113" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.210046, 0.388473, 0.506613, 0.702774, 1.02977, 1.57108, 2.4582", \
            "0.209266, 0.388056, 0.506326, 0.702578, 1.02969, 1.57103, 2.45961", \
            "0.207872, 0.387591, 0.506007, 0.702376, 1.02963, 1.57108, 2.45838", \
            "0.205693, 0.386504, 0.505426, 0.702171, 1.02955, 1.5709, 2.45975", \
            "0.203947, 0.384646, 0.504485, 0.701809, 1.02943, 1.57092, 2.45985", \
            "0.206584, 0.382954, 0.503007, 0.700254, 1.02844, 1.57101, 2.45888", \
            "0.210193, 0.383958, 0.503464, 0.700179, 1.02749, 1.56895, 2.45902" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0763147, 0.0872853, 0.0937355, 0.104819, 0.123894, 0.155411, 0.2066", \
            "0.076481, 0.0874371, 0.0939618, 0.105136, 0.124281, 0.155792, 0.207014", \
            "0.0776346, 0.0885284, 0.0950851, 0.106325, 0.125545, 0.157133, 0.208354", \
            "0.0815125, 0.0922096, 0.0987583, 0.110058, 0.129354, 0.160992, 0.212312", \
            "0.0903798, 0.100614, 0.107086, 0.118316, 0.13758, 0.169279, 0.220653", \
            "0.107405, 0.116949, 0.123257, 0.134239, 0.153323, 0.184968, 0.236216", \
            "0.137909, 0.146866, 0.152972, 0.163715, 0.182414, 0.213679, 0.265044" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.335922, 0.441012, 0.497066, 0.583552, 0.726593, 0.966409, 1.36769", \
            "0.362364, 0.467498, 0.523662, 0.610249, 0.753326, 0.993119, 1.39433", \
            "0.390733, 0.495675, 0.55187, 0.638537, 0.781717, 1.02152, 1.4227", \
            "0.453848, 0.558189, 0.614392, 0.701208, 0.844601, 1.08456, 1.48578", \
            "0.587402, 0.689545, 0.745477, 0.832323, 0.975999, 1.21627, 1.61771", \
            "0.836505, 0.93663, 0.991831, 1.07824, 1.22183, 1.46224, 1.8639", \
            "1.27407, 1.37266, 1.42732, 1.51318, 1.65629, 1.89644, 2.29814" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127858, 0.206958, 0.264841, 0.368125, 0.548699, 0.848366, 1.32946", \
            "0.127785, 0.206807, 0.264616, 0.367958, 0.54878, 0.848314, 1.32943", \
            "0.127402, 0.206614, 0.264578, 0.367921, 0.548602, 0.848311, 1.32943", \
            "0.126088, 0.206443, 0.264345, 0.367699, 0.548534, 0.848299, 1.32945", \
            "0.124844, 0.204935, 0.263339, 0.367209, 0.54834, 0.848279, 1.32939", \
            "0.128603, 0.205169, 0.263188, 0.367094, 0.548293, 0.848327, 1.32942", \
            "0.133367, 0.207089, 0.264388, 0.3677, 0.54836, 0.848286, 1.32938" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0928407, 0.0958759, 0.0974202, 0.100309, 0.105657, 0.114815, 0.129966", \
            "0.0927849, 0.0958062, 0.0973703, 0.100277, 0.105622, 0.114752, 0.12986", \
            "0.0935731, 0.0965621, 0.098136, 0.101064, 0.106429, 0.115575, 0.130664", \
            "0.0966743, 0.0995867, 0.101171, 0.104142, 0.109569, 0.118748, 0.133853", \
            "0.104971, 0.10773, 0.109301, 0.112315, 0.117821, 0.127084, 0.142244", \
            "0.122005, 0.124449, 0.125975, 0.128959, 0.134466, 0.143771, 0.158999", \
            "0.153539, 0.155656, 0.157127, 0.16003, 0.165464, 0.174741, 0.189979" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.237574, 0.415764, 0.524871, 0.703299, 1.00429, 1.5056, 2.33552", \
            "0.265965, 0.44383, 0.552965, 0.731574, 1.03268, 1.53418, 2.36407", \
            "0.295371, 0.472698, 0.581771, 0.760491, 1.0618, 1.56353, 2.39401", \
            "0.355678, 0.530642, 0.639338, 0.817936, 1.1194, 1.62137, 2.45202", \
            "0.466607, 0.63733, 0.744815, 0.922502, 1.22333, 1.72476, 2.5557", \
            "0.651066, 0.817512, 0.924396, 1.10185, 1.40114, 1.90185, 2.73223", \
            "0.960976, 1.12222, 1.22718, 1.40269, 1.70161, 2.20217, 3.03167" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.210767, 0.38817, 0.506147, 0.702446, 1.0297, 1.57106, 2.45917", \
            "0.210097, 0.387915, 0.50601, 0.702353, 1.02958, 1.57099, 2.45834", \
            "0.208687, 0.387481, 0.505751, 0.702181, 1.02956, 1.57107, 2.45949", \
            "0.206183, 0.386255, 0.505177, 0.701958, 1.02953, 1.57111, 2.45967", \
            "0.20986, 0.386555, 0.505215, 0.701633, 1.02935, 1.57069, 2.45909", \
            "0.212663, 0.388434, 0.507721, 0.704445, 1.03107, 1.57178, 2.45979", \
            "0.21565, 0.388326, 0.507334, 0.704431, 1.03283, 1.57437, 2.46215" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0780527, 0.0892306, 0.0958992, 0.107289, 0.126667, 0.158416, 0.209817", \
            "0.0773033, 0.088401, 0.0950728, 0.106486, 0.125892, 0.157667, 0.209038", \
            "0.0775875, 0.0886098, 0.0952697, 0.1067, 0.126133, 0.157969, 0.209428", \
            "0.0801126, 0.0908418, 0.0974577, 0.108872, 0.128318, 0.160149, 0.21166", \
            "0.0870544, 0.0971889, 0.103666, 0.11495, 0.13429, 0.166066, 0.217564", \
            "0.100732, 0.110443, 0.116827, 0.127952, 0.147008, 0.178649, 0.2301", \
            "0.125932, 0.135058, 0.141228, 0.152124, 0.171038, 0.202515, 0.253791" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33573, 0.441321, 0.497964, 0.585352, 0.729507, 0.970342, 1.37242", \
            "0.364851, 0.470363, 0.527015, 0.614402, 0.758561, 0.99942, 1.40151", \
            "0.399461, 0.504822, 0.561443, 0.648837, 0.793026, 1.03393, 1.43603", \
            "0.477453, 0.582347, 0.638849, 0.726223, 0.870478, 1.11149, 1.51371", \
            "0.643682, 0.746681, 0.802875, 0.890093, 1.03433, 1.27553, 1.67794", \
            "0.961798, 1.06122, 1.11641, 1.20284, 1.34667, 1.58764, 1.99007", \
            "1.52236, 1.61877, 1.67327, 1.75925, 1.90308, 2.14446, 2.54669" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12786, 0.206229, 0.263855, 0.36738, 0.548349, 0.84826, 1.32941", \
            "0.12778, 0.206216, 0.263921, 0.367388, 0.54833, 0.848267, 1.32942", \
            "0.127364, 0.20623, 0.263889, 0.367395, 0.548341, 0.84825, 1.32943", \
            "0.126276, 0.205765, 0.263801, 0.367376, 0.548309, 0.84824, 1.32942", \
            "0.12224, 0.204256, 0.262958, 0.366947, 0.548249, 0.848222, 1.32943", \
            "0.125151, 0.203828, 0.262356, 0.366608, 0.547989, 0.848173, 1.3294", \
            "0.129366, 0.204799, 0.263363, 0.368138, 0.549994, 0.85, 1.33056" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0894061, 0.0925189, 0.0942246, 0.0973646, 0.102995, 0.112412, 0.127744", \
            "0.0894423, 0.0925453, 0.0942512, 0.0973859, 0.103019, 0.112437, 0.127767", \
            "0.0907142, 0.0937995, 0.0954916, 0.0986326, 0.104272, 0.1137, 0.129036", \
            "0.0951251, 0.0981594, 0.0998297, 0.102966, 0.108623, 0.118077, 0.133445", \
            "0.106392, 0.109276, 0.110913, 0.11403, 0.119696, 0.12919, 0.14461", \
            "0.129007, 0.131482, 0.133019, 0.136051, 0.141667, 0.151089, 0.16652", \
            "0.170077, 0.172147, 0.173735, 0.176562, 0.18207, 0.191391, 0.206796" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0107622;
      rise_capacitance : 0.0105709;
      fall_capacitance : 0.0109535;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0145219;
      rise_capacitance : 0.0148026;
      fall_capacitance : 0.0142412;
    }
  }
  /* avr_buf_x2: decks and logs of this corner under build/char/typ_1p2V_3p3V_25C/avr_buf_x2 */
  cell (avr_buf_x2) {
    area : 31.0464;
    cell_leakage_power : 195.406;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 232.251; when : "!A&!X"; }
    leakage_power () { value : 158.56; when : "A&X"; }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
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
            "0.0488967, 0.0773737, 0.0947128, 0.122992, 0.170053, 0.248484, 0.378484", \
            "0.0825695, 0.110845, 0.128217, 0.156603, 0.203689, 0.282279, 0.412388", \
            "0.107896, 0.138098, 0.15545, 0.183641, 0.230649, 0.309198, 0.439778", \
            "0.144106, 0.178296, 0.195832, 0.22399, 0.270978, 0.349101, 0.479584", \
            "0.194209, 0.235499, 0.254023, 0.28222, 0.328776, 0.406981, 0.536729", \
            "0.263624, 0.31517, 0.336745, 0.36656, 0.413054, 0.490533, 0.62047", \
            "0.361711, 0.426183, 0.45377, 0.489194, 0.538569, 0.616344, 0.746345" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138435, 0.0468499, 0.0711798, 0.111685, 0.180253, 0.294382, 0.484148", \
            "0.0153628, 0.0470553, 0.07123, 0.111766, 0.179962, 0.294432, 0.483904", \
            "0.0198128, 0.0488468, 0.0720448, 0.112038, 0.180055, 0.294386, 0.484717", \
            "0.0270914, 0.0534727, 0.0751689, 0.113633, 0.180742, 0.294265, 0.483532", \
            "0.0381663, 0.0633049, 0.0820969, 0.117975, 0.183177, 0.295244, 0.484827", \
            "0.0546778, 0.0818806, 0.0978927, 0.128646, 0.189245, 0.298379, 0.487177", \
            "0.0800097, 0.112025, 0.128304, 0.154718, 0.206999, 0.309496, 0.49321" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0508046, 0.079442, 0.0958991, 0.122361, 0.1663, 0.238889, 0.360006", \
            "0.0823263, 0.110994, 0.127525, 0.154084, 0.19806, 0.270829, 0.392467", \
            "0.104591, 0.13527, 0.152058, 0.178571, 0.222424, 0.295314, 0.416809", \
            "0.134506, 0.168659, 0.185854, 0.212633, 0.256653, 0.329237, 0.450086", \
            "0.171626, 0.211953, 0.230233, 0.257399, 0.301207, 0.373892, 0.495198", \
            "0.214428, 0.264065, 0.285116, 0.314187, 0.358472, 0.430664, 0.551066", \
            "0.25827, 0.320071, 0.346537, 0.380761, 0.428563, 0.502166, 0.623401" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141619, 0.0433661, 0.0640152, 0.0988196, 0.157668, 0.256178, 0.420576", \
            "0.0156847, 0.043652, 0.0642079, 0.0988856, 0.157709, 0.256402, 0.42037", \
            "0.0197748, 0.046106, 0.0656666, 0.0995446, 0.157792, 0.25615, 0.420685", \
            "0.0267281, 0.0510189, 0.0694862, 0.102373, 0.159335, 0.256879, 0.420338", \
            "0.0375366, 0.0605944, 0.0769568, 0.107256, 0.162552, 0.259321, 0.421213", \
            "0.053875, 0.078228, 0.0926108, 0.118994, 0.170022, 0.26312, 0.424972", \
            "0.0790393, 0.10757, 0.121719, 0.144866, 0.189986, 0.276676, 0.433578" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00836653, 0.00919303, 0.00933153, 0.00942355, 0.00944986, 0.00944354, 0.00933772", \
            "0.00799326, 0.00854543, 0.00870544, 0.00884582, 0.00897422, 0.00904909, 0.00896675", \
            "0.00813457, 0.00851406, 0.00864951, 0.00880417, 0.00893636, 0.00903227, 0.00902879", \
            "0.00872298, 0.00888863, 0.00900941, 0.00907239, 0.00911714, 0.00921472, 0.00919629", \
            "0.010301, 0.0100458, 0.0101013, 0.0101924, 0.0103019, 0.0102779, 0.00997352", \
            "0.0139281, 0.0129637, 0.0129711, 0.0129138, 0.012949, 0.0130251, 0.0130896", \
            "0.0217604, 0.0197463, 0.0194481, 0.0193023, 0.0191603, 0.0191358, 0.0190953" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144573, 0.0153892, 0.0155355, 0.0156323, 0.0156939, 0.0157315, 0.0157521", \
            "0.0141223, 0.0148094, 0.0150093, 0.0151803, 0.0153131, 0.0154057, 0.0154643", \
            "0.0142784, 0.0147859, 0.0149814, 0.0151732, 0.0153359, 0.0154593, 0.0155441", \
            "0.014891, 0.0151345, 0.0153015, 0.0154846, 0.0156657, 0.0158185, 0.0159332", \
            "0.0165037, 0.0163162, 0.0164208, 0.0165679, 0.0167409, 0.0169061, 0.0170444", \
            "0.0201966, 0.0192791, 0.0192841, 0.0193537, 0.0194765, 0.0196318, 0.0197831", \
            "0.0281171, 0.0260091, 0.0258367, 0.0257628, 0.0257706, 0.0258377, 0.0259738" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0044635;
      rise_capacitance : 0.00446356;
      fall_capacitance : 0.00446345;
    }
  }
}
