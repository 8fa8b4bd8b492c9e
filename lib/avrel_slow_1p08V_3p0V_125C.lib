library (avrel_slow_1p08V_3p0V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p0V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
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
  /* avr_inv_x1: decks and logs of this corner under build/char/slow_1p08V_3p0V_125C/avr_inv_x1 */
  cell (avr_inv_x1) {
    area : 17.7408;
    cell_leakage_power : 372.484;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 147.7; when : "!A&Y"; }
    leakage_power () { value : 597.268; when : "A&!Y"; }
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
            "0.0273752, 0.105572, 0.158946, 0.247008, 0.39457, 0.640778, 1.05073", \
            "0.0557549, 0.140177, 0.19374, 0.28203, 0.429877, 0.675901, 1.08682", \
            "0.0723304, 0.175083, 0.228624, 0.31704, 0.464986, 0.711142, 1.12258", \
            "0.0936529, 0.242633, 0.299284, 0.387451, 0.535084, 0.781627, 1.19155", \
            "0.11863, 0.341885, 0.42587, 0.529487, 0.677058, 0.922681, 1.33451", \
            "0.144473, 0.473458, 0.601217, 0.759589, 0.954413, 1.20665, 1.61514", \
            "0.164266, 0.635678, 0.828694, 1.06936, 1.36868, 1.73485, 2.18501" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180225, 0.127576, 0.204145, 0.330767, 0.541272, 0.895611, 1.48451", \
            "0.0336796, 0.127621, 0.204351, 0.330805, 0.541374, 0.894907, 1.48489", \
            "0.0499893, 0.13336, 0.204579, 0.330405, 0.541922, 0.895585, 1.4834", \
            "0.0764462, 0.163269, 0.221193, 0.334377, 0.541465, 0.895309, 1.48559", \
            "0.117578, 0.243221, 0.292033, 0.378933, 0.557666, 0.893947, 1.4857", \
            "0.182386, 0.375113, 0.446322, 0.535416, 0.669223, 0.948364, 1.49172", \
            "0.288927, 0.582483, 0.692559, 0.825221, 0.991595, 1.21239, 1.64413" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0280047, 0.105199, 0.158004, 0.245046, 0.390303, 0.633535, 1.03713", \
            "0.0581667, 0.140745, 0.193536, 0.280861, 0.426505, 0.669598, 1.07537", \
            "0.0775035, 0.176594, 0.229465, 0.316738, 0.462731, 0.705361, 1.1107", \
            "0.10479, 0.247249, 0.302132, 0.388911, 0.534581, 0.777746, 1.18363", \
            "0.142072, 0.355594, 0.436253, 0.535806, 0.680408, 0.922946, 1.32831", \
            "0.192223, 0.50836, 0.631191, 0.782548, 0.970064, 1.21482, 1.61741", \
            "0.260614, 0.718377, 0.903255, 1.13263, 1.4197, 1.76973, 2.20213" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165419, 0.1181, 0.188732, 0.305697, 0.501661, 0.828201, 1.37066", \
            "0.030769, 0.117973, 0.188822, 0.305704, 0.50128, 0.828193, 1.37245", \
            "0.0465752, 0.122922, 0.189035, 0.305741, 0.501704, 0.827623, 1.37193", \
            "0.0726213, 0.150415, 0.204273, 0.308477, 0.501565, 0.827705, 1.37214", \
            "0.113814, 0.227624, 0.270425, 0.349283, 0.515819, 0.827669, 1.37255", \
            "0.179091, 0.35737, 0.420812, 0.49859, 0.619284, 0.876259, 1.37428", \
            "0.284552, 0.562859, 0.662213, 0.783671, 0.928886, 1.12468, 1.51238" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00450207, 0.00478845, 0.00479671, 0.00478002, 0.00474271, 0.00452943, 0.0040956", \
            "0.00430973, 0.00459711, 0.00464766, 0.0046758, 0.00467696, 0.00449571, 0.0040194", \
            "0.00434287, 0.00450014, 0.00455998, 0.00461283, 0.00462574, 0.00442229, 0.00418272", \
            "0.00451412, 0.00445591, 0.00448638, 0.00450122, 0.00451986, 0.00438345, 0.00399486", \
            "0.00498818, 0.00463377, 0.00455387, 0.00450723, 0.00442937, 0.00427922, 0.00392048", \
            "0.00612102, 0.00520739, 0.00504424, 0.00486054, 0.00459814, 0.00423748, 0.00369985", \
            "0.00866918, 0.00683252, 0.00638194, 0.00596242, 0.00557461, 0.00476902, 0.00371954" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000526142, -0.000202536, -0.000178663, -0.00016296, -0.000153158, -0.00014699, -0.00014327", \
            "-0.000762954, -0.000388575, -0.000307813, -0.000250896, -0.000209742, -0.000182719, -0.000166024", \
            "-0.000731182, -0.000483916, -0.00039254, -0.000314332, -0.00025345, -0.000211486, -0.000184773", \
            "-0.000551602, -0.000535904, -0.000467239, -0.000385328, -0.000310032, -0.000250839, -0.00021299", \
            "-5.00756e-05, -0.000388922, -0.000406517, -0.000385839, -0.000326621, -0.000285061, -0.000238542", \
            "0.00110893, 0.000254324, 7.13977e-05, -4.95207e-05, -0.000122727, -0.000174274, -0.000166863", \
            "0.00368926, 0.00206366, 0.00158772, 0.00120956, 0.000788994, 0.000496793, 0.000273995" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0044042;
      rise_capacitance : 0.00440475;
      fall_capacitance : 0.00440365;
    }
  }
  /* avr_tie: decks and logs of this corner under build/char/slow_1p08V_3p0V_125C/avr_tie */
  cell (avr_tie) {
    area : 17.7408;
    cell_leakage_power : 4.42223;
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
  /* avr_lsup_x1: decks and logs of this corner under build/char/slow_1p08V_3p0V_125C/avr_lsup_x1 */
  cell (avr_lsup_x1) {
    area : 230.63;
    cell_leakage_power : 388.761;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VDDH) { voltage_name : VDDH; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 209.007; when : "!A&!X"; }
    leakage_power () { value : 568.516; when : "A&X"; }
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
            "0.96101, 1.2728, 1.45367, 1.7362, 2.20835, 2.9918, 4.29272", \
            "1.00223, 1.31405, 1.49489, 1.77742, 2.2496, 3.03309, 4.33422", \
            "1.04358, 1.35541, 1.53626, 1.81879, 2.29101, 3.0745, 4.3756", \
            "1.12791, 1.43978, 1.62064, 1.90319, 2.3754, 3.15894, 4.46017", \
            "1.30116, 1.61314, 1.79409, 2.07663, 2.54877, 3.33229, 4.63355", \
            "1.66041, 1.97295, 2.15404, 2.43661, 2.90841, 3.69156, 4.99269", \
            "2.41223, 2.72591, 2.90705, 3.18854, 3.65828, 4.43916, 5.73826" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230015, 0.554793, 0.773724, 1.15098, 1.80644, 2.92129, 4.794", \
            "0.229909, 0.554987, 0.773326, 1.15061, 1.80649, 2.92054, 4.79892", \
            "0.229987, 0.555289, 0.773576, 1.15056, 1.80647, 2.92058, 4.79307", \
            "0.229905, 0.55483, 0.773775, 1.15063, 1.8063, 2.92022, 4.79658", \
            "0.230152, 0.555365, 0.773949, 1.15086, 1.80634, 2.92118, 4.79519", \
            "0.230723, 0.555934, 0.774456, 1.15166, 1.80744, 2.9221, 4.79535", \
            "0.232508, 0.558707, 0.776278, 1.15283, 1.80755, 2.92012, 4.78909" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.54055, 2.81207, 2.94502, 3.1262, 3.37481, 3.71611, 4.19544", \
            "2.56371, 2.83605, 2.969, 3.15023, 3.39878, 3.74022, 4.21955", \
            "2.59344, 2.86548, 2.99845, 3.1801, 3.42849, 3.76982, 4.24921", \
            "2.64985, 2.92137, 3.0545, 3.23599, 3.48434, 3.82588, 4.3052", \
            "2.73436, 3.00538, 3.1384, 3.31988, 3.56806, 3.90967, 4.38908", \
            "2.85245, 3.12319, 3.25639, 3.43734, 3.68583, 4.02729, 4.50652", \
            "3.02714, 3.29765, 3.43042, 3.61156, 3.85995, 4.20098, 4.68021" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.433652, 0.594826, 0.677161, 0.797256, 0.977463, 1.25794, 1.70412", \
            "0.433508, 0.595601, 0.677167, 0.797193, 0.978094, 1.25864, 1.70382", \
            "0.433157, 0.595608, 0.67719, 0.797643, 0.977869, 1.25866, 1.70413", \
            "0.433498, 0.595399, 0.677585, 0.797531, 0.97782, 1.25867, 1.70406", \
            "0.433603, 0.595216, 0.677528, 0.797396, 0.978093, 1.25861, 1.704", \
            "0.433414, 0.594516, 0.677609, 0.796558, 0.977869, 1.25819, 1.70316", \
            "0.432759, 0.594568, 0.676323, 0.796515, 0.976563, 1.2574, 1.70105" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.222202, 0.198316, 0.194027, 0.190162, 0.18661, 0.18373, 0.180415", \
            "0.22145, 0.197565, 0.19329, 0.189405, 0.185876, 0.18301, 0.179559", \
            "0.221179, 0.197289, 0.192997, 0.18913, 0.185609, 0.182769, 0.179522", \
            "0.221045, 0.197148, 0.192861, 0.188985, 0.185464, 0.182634, 0.179301", \
            "0.221554, 0.197628, 0.193346, 0.189458, 0.185897, 0.183056, 0.179775", \
            "0.224431, 0.200412, 0.196123, 0.192156, 0.188447, 0.185257, 0.182085", \
            "0.236476, 0.212041, 0.207468, 0.202955, 0.198436, 0.194501, 0.19046" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.356122, 0.315289, 0.298668, 0.280338, 0.262171, 0.246607, 0.23495", \
            "0.355089, 0.314318, 0.2977, 0.279376, 0.261216, 0.245677, 0.234016", \
            "0.35469, 0.313912, 0.297299, 0.278991, 0.260826, 0.245294, 0.233649", \
            "0.35434, 0.313542, 0.296932, 0.278626, 0.26048, 0.244969, 0.233327", \
            "0.354167, 0.313352, 0.296747, 0.278454, 0.260316, 0.244833, 0.233197", \
            "0.354427, 0.313637, 0.29707, 0.278785, 0.260679, 0.245243, 0.23362", \
            "0.355121, 0.314427, 0.297882, 0.279627, 0.261566, 0.246232, 0.234694" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0115658;
      rise_capacitance : 0.0121128;
      fall_capacitance : 0.0110188;
    }
  }
  /* avr_lsup_dcvs_x1: decks and logs of this corner under build/char/slow_1p08V_3p0V_125C/avr_lsup_dcvs_x1 */
  cell (avr_lsup_dcvs_x1) {
    area : 217.325;
    cell_leakage_power : 383.29;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VDDH) { voltage_name : VDDH; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 203.536; when : "!A&!X"; }
    leakage_power () { value : 563.045; when : "A&X"; }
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
            "1.25447, 1.60328, 1.79729, 2.08337, 2.54061, 3.30761, 4.59684", \
            "1.2959, 1.64466, 1.83874, 2.12476, 2.58206, 3.34901, 4.63833", \
            "1.33767, 1.68647, 1.8805, 2.16654, 2.62382, 3.39083, 4.68016", \
            "1.42345, 1.77229, 1.96641, 2.25239, 2.70972, 3.47664, 4.76601", \
            "1.60205, 1.95098, 2.14507, 2.43106, 2.88833, 3.65525, 4.94451", \
            "1.97976, 2.32915, 2.52325, 2.80919, 3.26602, 4.03242, 5.32118", \
            "2.78429, 3.13353, 3.32719, 3.61234, 4.06783, 4.83248, 6.11953" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.347348, 0.654281, 0.85886, 1.20284, 1.82116, 2.9166, 4.79172", \
            "0.347409, 0.654557, 0.858822, 1.20276, 1.82116, 2.91414, 4.79187", \
            "0.347442, 0.654731, 0.858891, 1.20278, 1.82105, 2.91777, 4.79206", \
            "0.347747, 0.65485, 0.858902, 1.20292, 1.82095, 2.91378, 4.79209", \
            "0.349189, 0.65502, 0.859236, 1.20319, 1.82144, 2.91774, 4.79222", \
            "0.352854, 0.657519, 0.860771, 1.20443, 1.82182, 2.91469, 4.79444", \
            "0.359421, 0.660382, 0.862471, 1.20525, 1.8224, 2.91788, 4.79113" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.40452, 2.64701, 2.76373, 2.92172, 3.13914, 3.44118, 3.87227", \
            "2.42664, 2.66986, 2.78664, 2.94491, 3.16236, 3.46469, 3.89569", \
            "2.45311, 2.69599, 2.81283, 2.97114, 3.18873, 3.49099, 3.92201", \
            "2.49671, 2.73882, 2.85579, 3.01419, 3.23153, 3.53374, 3.96504", \
            "2.55933, 2.80102, 2.91772, 3.07576, 3.29346, 3.59564, 4.02657", \
            "2.6396, 2.88072, 2.99742, 3.15565, 3.37284, 3.67508, 4.10615", \
            "2.73735, 2.9783, 3.09455, 3.25241, 3.46971, 3.77188, 4.20292" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.334514, 0.478232, 0.551849, 0.660757, 0.829154, 1.09545, 1.53067", \
            "0.334212, 0.478201, 0.551904, 0.660788, 0.829149, 1.09518, 1.53138", \
            "0.334781, 0.478237, 0.55188, 0.660926, 0.828944, 1.09473, 1.53079", \
            "0.334778, 0.478236, 0.551998, 0.660238, 0.829123, 1.09523, 1.53093", \
            "0.33445, 0.47774, 0.55182, 0.660765, 0.828826, 1.09518, 1.5307", \
            "0.334473, 0.478164, 0.551778, 0.659939, 0.828866, 1.09523, 1.53108", \
            "0.334342, 0.477597, 0.551388, 0.659993, 0.828414, 1.09488, 1.52991" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.302832, 0.261109, 0.252207, 0.243626, 0.235655, 0.228447, 0.222356", \
            "0.302329, 0.260587, 0.251717, 0.243116, 0.235163, 0.228086, 0.221882", \
            "0.302216, 0.26047, 0.251607, 0.24299, 0.235032, 0.227976, 0.221781", \
            "0.302397, 0.260639, 0.251751, 0.243133, 0.235207, 0.227848, 0.221927", \
            "0.303852, 0.261988, 0.25307, 0.244417, 0.236397, 0.229297, 0.223088", \
            "0.309796, 0.267617, 0.258558, 0.249793, 0.241589, 0.23426, 0.228099", \
            "0.328154, 0.285522, 0.276247, 0.267113, 0.258323, 0.250226, 0.243333" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.356694, 0.320622, 0.30744, 0.293967, 0.281651, 0.272264, 0.265275", \
            "0.354994, 0.319019, 0.30586, 0.292407, 0.280114, 0.270759, 0.263779", \
            "0.354127, 0.318113, 0.304954, 0.291515, 0.27924, 0.26989, 0.262921", \
            "0.35309, 0.317007, 0.303852, 0.290419, 0.278174, 0.26883, 0.261881", \
            "0.352164, 0.316043, 0.30288, 0.289442, 0.277229, 0.267933, 0.260966", \
            "0.351101, 0.314986, 0.301839, 0.288424, 0.276253, 0.267006, 0.26007", \
            "0.348973, 0.312931, 0.299818, 0.286417, 0.274371, 0.265203, 0.258354" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00829986;
      rise_capacitance : 0.00888935;
      fall_capacitance : 0.00771038;
    }
  }
  /* avr_c2_x1: decks and logs of this corner under build/char/slow_1p08V_3p0V_125C/avr_c2_x1 */
  cell (avr_c2_x1) {
    area : 97.5744;
    cell_leakage_power : 1178.48;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 890.605; when : "!A&!B&!Y"; }
    leakage_power () { value : 1131.12; when : "!A&B&!Y"; }
    leakage_power () { value : 1370.81; when : "!A&B&Y"; }
    leakage_power () { value : 1097.95; when : "A&!B&!Y"; }
    leakage_power () { value : 1631.08; when : "A&!B&Y"; }
    leakage_power () { value : 949.293; when : "A&B&Y"; }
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
            "0.361952, 0.65038, 0.818708, 1.08752, 1.54303, 2.31013, 3.5868", \
            "0.393873, 0.682703, 0.851426, 1.12065, 1.57641, 2.34346, 3.61953", \
            "0.427053, 0.715615, 0.884578, 1.15429, 1.61057, 2.37789, 3.65401", \
            "0.497339, 0.784917, 0.953994, 1.22436, 1.68157, 2.44956, 3.7261", \
            "0.637759, 0.921311, 1.08985, 1.36035, 1.81829, 2.58712, 3.86412", \
            "0.890595, 1.16382, 1.33055, 1.59998, 2.05741, 2.82625, 4.10452", \
            "1.31475, 1.57851, 1.74141, 2.00738, 2.46266, 3.2304, 4.50757" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3614, 0.654684, 0.837508, 1.14412, 1.65815, 2.50972, 3.90582", \
            "0.360897, 0.654153, 0.83701, 1.14374, 1.65798, 2.5097, 3.90497", \
            "0.359596, 0.653605, 0.836424, 1.14335, 1.65772, 2.50969, 3.90516", \
            "0.356236, 0.65219, 0.835467, 1.14266, 1.65738, 2.50953, 3.90549", \
            "0.351015, 0.649297, 0.833893, 1.14175, 1.65721, 2.50943, 3.90481", \
            "0.351149, 0.645635, 0.831248, 1.1405, 1.6569, 2.50918, 3.90556", \
            "0.359819, 0.644383, 0.82934, 1.13882, 1.6549, 2.50882, 3.90621" \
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
            "0.0657413, 0.0755911, 0.0803489, 0.0885013, 0.102971, 0.127218, 0.16657", \
            "0.0655925, 0.0754659, 0.0802645, 0.0884657, 0.102958, 0.127195, 0.166488", \
            "0.0656946, 0.075542, 0.0803664, 0.088619, 0.103151, 0.127422, 0.166723", \
            "0.0667309, 0.0765042, 0.0813549, 0.0896755, 0.104291, 0.128632, 0.167977", \
            "0.0704993, 0.080064, 0.0849134, 0.0932592, 0.107956, 0.13236, 0.171729", \
            "0.0789486, 0.0880101, 0.0927788, 0.101057, 0.115727, 0.14013, 0.179625", \
            "0.0948253, 0.103164, 0.107801, 0.115952, 0.130376, 0.154704, 0.194133" \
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
            "0.515713, 0.694131, 0.788278, 0.930983, 1.16449, 1.55595, 2.21139", \
            "0.545155, 0.723901, 0.818261, 0.961086, 1.19463, 1.58606, 2.24136", \
            "0.572925, 0.751504, 0.845953, 0.988877, 1.22251, 1.61393, 2.26915", \
            "0.633153, 0.811117, 0.905639, 1.04881, 1.28267, 1.67416, 2.32934", \
            "0.765986, 0.942236, 1.03673, 1.18013, 1.4145, 1.80639, 2.46172", \
            "1.03954, 1.21134, 1.30495, 1.4481, 1.68283, 2.07533, 2.73107", \
            "1.5345, 1.70477, 1.79714, 1.93915, 2.17353, 2.56617, 3.2222" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.207634, 0.346164, 0.441418, 0.608477, 0.90378, 1.40631, 2.22449", \
            "0.207655, 0.345771, 0.441078, 0.608271, 0.903643, 1.40611, 2.22433", \
            "0.207126, 0.34563, 0.440811, 0.60807, 0.903489, 1.40625, 2.22434", \
            "0.205946, 0.345394, 0.440427, 0.607757, 0.903334, 1.40618, 2.22428", \
            "0.202674, 0.343803, 0.439621, 0.607162, 0.903121, 1.40598, 2.22426", \
            "0.20283, 0.341027, 0.436764, 0.605651, 0.902422, 1.40599, 2.22421", \
            "0.214401, 0.34456, 0.438217, 0.60612, 0.902215, 1.40592, 2.22431" \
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
            "0.0752854, 0.0782426, 0.0793889, 0.081442, 0.0854815, 0.0925497, 0.104149", \
            "0.0751104, 0.078068, 0.0792287, 0.0812912, 0.0853208, 0.0923646, 0.103929", \
            "0.0751105, 0.078054, 0.079224, 0.0812989, 0.0853351, 0.0923749, 0.103926", \
            "0.0757314, 0.0786301, 0.0798123, 0.081922, 0.0859873, 0.0930304, 0.104566", \
            "0.0785291, 0.081345, 0.0825398, 0.0846977, 0.0888312, 0.0959229, 0.107475", \
            "0.0859838, 0.0886113, 0.0897998, 0.0919952, 0.0961924, 0.103367, 0.114963", \
            "0.100923, 0.103221, 0.104361, 0.106551, 0.110748, 0.117937, 0.129593" \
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
            "0.383238, 0.674144, 0.844192, 1.11544, 1.57374, 2.34332, 3.62137", \
            "0.413696, 0.704414, 0.874568, 1.14591, 1.60439, 2.37401, 3.65184", \
            "0.443297, 0.733549, 0.903674, 1.17519, 1.63392, 2.40379, 3.68174", \
            "0.505722, 0.794782, 0.96471, 1.23645, 1.69564, 2.46589, 3.7444", \
            "0.63378, 0.917648, 1.08665, 1.35803, 1.81733, 2.5879, 3.86728", \
            "0.864695, 1.14162, 1.30792, 1.57767, 2.03569, 2.80561, 4.08451", \
            "1.25119, 1.5199, 1.68473, 1.95381, 2.41078, 3.17858, 4.45713" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.363065, 0.654334, 0.836356, 1.14307, 1.65771, 2.5098, 3.90566", \
            "0.362791, 0.654236, 0.836352, 1.14276, 1.65758, 2.50968, 3.90497", \
            "0.361615, 0.653676, 0.836034, 1.14267, 1.6575, 2.50963, 3.90541", \
            "0.358389, 0.652294, 0.835041, 1.14214, 1.65717, 2.50943, 3.90538", \
            "0.354382, 0.649045, 0.833497, 1.14134, 1.65687, 2.50942, 3.90548", \
            "0.36322, 0.650444, 0.833953, 1.1413, 1.65659, 2.50935, 3.90521", \
            "0.370447, 0.653501, 0.838105, 1.14639, 1.6609, 2.51207, 3.9073" \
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
            "0.0672983, 0.0773354, 0.0822452, 0.0906351, 0.105356, 0.129828, 0.16931", \
            "0.0667524, 0.0767598, 0.0816741, 0.0900639, 0.10481, 0.129266, 0.168712", \
            "0.0664084, 0.0763638, 0.0812831, 0.0896957, 0.104455, 0.12893, 0.168394", \
            "0.0666385, 0.0764869, 0.0814031, 0.0898412, 0.104626, 0.12915, 0.16865", \
            "0.0692076, 0.0787492, 0.0836256, 0.0920442, 0.106832, 0.131387, 0.170963", \
            "0.0759934, 0.084917, 0.0896825, 0.098001, 0.112693, 0.137171, 0.176713", \
            "0.0889268, 0.0973733, 0.102078, 0.110315, 0.124794, 0.149101, 0.188612" \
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
            "0.517101, 0.696751, 0.792032, 0.936233, 1.17154, 1.56464, 2.22128", \
            "0.544893, 0.72443, 0.819726, 0.963941, 1.19926, 1.59234, 2.24892", \
            "0.576387, 0.755731, 0.851011, 0.995213, 1.23059, 1.62372, 2.28033", \
            "0.647473, 0.826155, 0.92133, 1.06557, 1.301, 1.69425, 2.35096", \
            "0.806386, 0.983513, 1.07843, 1.22258, 1.45816, 1.85167, 2.50869", \
            "1.13788, 1.30895, 1.40286, 1.54643, 1.78206, 2.17581, 2.83315", \
            "1.74242, 1.90968, 2.00217, 2.14501, 2.37966, 2.77291, 3.43002" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.207803, 0.344659, 0.439541, 0.606918, 0.902975, 1.40606, 2.22435", \
            "0.207497, 0.344738, 0.439525, 0.606898, 0.902933, 1.40609, 2.22426", \
            "0.207201, 0.344612, 0.43945, 0.606874, 0.902883, 1.40608, 2.22425", \
            "0.20581, 0.344176, 0.439258, 0.60654, 0.902876, 1.40599, 2.22431", \
            "0.202321, 0.342786, 0.438524, 0.606073, 0.902754, 1.40591, 2.22426", \
            "0.196274, 0.338569, 0.435632, 0.605002, 0.902167, 1.40596, 2.22421", \
            "0.208601, 0.341662, 0.437156, 0.605807, 0.902785, 1.4059, 2.22425" \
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
            "0.0727664, 0.0758036, 0.0770858, 0.0793649, 0.0836334, 0.0908987, 0.102643", \
            "0.0724656, 0.0755003, 0.0767803, 0.0790436, 0.0833095, 0.0905605, 0.102276", \
            "0.0725757, 0.0755959, 0.0768764, 0.0791399, 0.083412, 0.0906626, 0.102384", \
            "0.0736451, 0.0766292, 0.0779001, 0.0801722, 0.0844525, 0.091721, 0.103457", \
            "0.07764, 0.0805524, 0.0818118, 0.0840857, 0.0883912, 0.0956964, 0.107465", \
            "0.0876075, 0.0903082, 0.091533, 0.0937974, 0.0981181, 0.105455, 0.117263", \
            "0.106834, 0.109133, 0.110295, 0.112509, 0.116759, 0.12405, 0.13585" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0105207;
      rise_capacitance : 0.0103303;
      fall_capacitance : 0.0107111;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0142805;
      rise_capacitance : 0.0145606;
      fall_capacitance : 0.0140004;
    }
  }
  /* avr_buf_x2: decks and logs of this corner under build/char/slow_1p08V_3p0V_125C/avr_buf_x2 */
  cell (avr_buf_x2) {
    area : 31.0464;
    cell_leakage_power : 1136.44;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 1352.18; when : "!A&!X"; }
    leakage_power () { value : 920.697; when : "A&X"; }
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
            "0.0755934, 0.120183, 0.147467, 0.191901, 0.265954, 0.388929, 0.593716", \
            "0.11072, 0.15497, 0.182286, 0.226765, 0.301007, 0.423869, 0.629096", \
            "0.144583, 0.189038, 0.216302, 0.260735, 0.335079, 0.458229, 0.663715", \
            "0.196118, 0.24468, 0.27193, 0.3162, 0.390136, 0.51313, 0.7182", \
            "0.268287, 0.325557, 0.353396, 0.397583, 0.471354, 0.593697, 0.798309", \
            "0.366317, 0.438768, 0.469354, 0.514173, 0.587162, 0.709413, 0.914123", \
            "0.500071, 0.593592, 0.631394, 0.681221, 0.755186, 0.876355, 1.07981" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219252, 0.0730682, 0.110448, 0.173405, 0.279418, 0.456131, 0.750722", \
            "0.02209, 0.0730759, 0.110417, 0.173683, 0.279298, 0.45629, 0.750809", \
            "0.0249239, 0.073457, 0.110531, 0.173574, 0.27922, 0.455658, 0.749126", \
            "0.0339677, 0.0773235, 0.112762, 0.174361, 0.279259, 0.456193, 0.750995", \
            "0.0489162, 0.0875428, 0.119656, 0.178472, 0.281717, 0.456783, 0.749488", \
            "0.0716285, 0.109563, 0.136237, 0.188605, 0.287121, 0.460433, 0.751548", \
            "0.105166, 0.148847, 0.172142, 0.2157, 0.3029, 0.468194, 0.757686" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0766496, 0.123086, 0.150316, 0.194371, 0.267734, 0.389184, 0.591973", \
            "0.110794, 0.156972, 0.18431, 0.228489, 0.301773, 0.423634, 0.625407", \
            "0.142208, 0.188861, 0.216203, 0.260415, 0.333751, 0.455394, 0.658744", \
            "0.187826, 0.238286, 0.266044, 0.310236, 0.383255, 0.505006, 0.707602", \
            "0.247945, 0.305623, 0.334116, 0.378533, 0.451774, 0.573095, 0.774833", \
            "0.32102, 0.391539, 0.422453, 0.467783, 0.540614, 0.661589, 0.863535", \
            "0.403546, 0.493117, 0.529999, 0.579577, 0.653765, 0.774068, 0.975236" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0225403, 0.0707985, 0.105268, 0.162919, 0.260668, 0.423695, 0.69598", \
            "0.0227234, 0.0708531, 0.105262, 0.162968, 0.260709, 0.423754, 0.695156", \
            "0.0256692, 0.0713995, 0.105467, 0.163054, 0.26051, 0.423943, 0.695791", \
            "0.033845, 0.0762298, 0.108521, 0.164632, 0.261195, 0.423633, 0.695568", \
            "0.0480172, 0.0862017, 0.115984, 0.169693, 0.264153, 0.425296, 0.696185", \
            "0.0700527, 0.106428, 0.132072, 0.180615, 0.270873, 0.429747, 0.698956", \
            "0.103089, 0.142786, 0.165053, 0.206046, 0.287256, 0.439235, 0.705463" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00684743, 0.007512, 0.00760782, 0.00764835, 0.00767352, 0.00764334, 0.00753526", \
            "0.00651115, 0.0070344, 0.00715232, 0.00725484, 0.00729506, 0.00731546, 0.00715325", \
            "0.00643811, 0.00686767, 0.00699266, 0.00711733, 0.00716051, 0.0072127, 0.00707689", \
            "0.00656235, 0.00686564, 0.00695459, 0.00708093, 0.00718857, 0.0072187, 0.00709679", \
            "0.00707319, 0.00720597, 0.00730374, 0.00738416, 0.00737749, 0.00738725, 0.00722656", \
            "0.00842884, 0.00822336, 0.0082842, 0.00833275, 0.00841671, 0.00848142, 0.00801131", \
            "0.011532, 0.0108025, 0.0107347, 0.0107429, 0.0107323, 0.0107343, 0.0107216" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116346, 0.0123705, 0.0124751, 0.0125416, 0.0125837, 0.0126067, 0.0126203", \
            "0.0113108, 0.0119229, 0.0120621, 0.0121733, 0.0122516, 0.0123022, 0.012332", \
            "0.0112429, 0.0117655, 0.0119174, 0.0120531, 0.0121604, 0.012235, 0.0122828", \
            "0.0113578, 0.0117299, 0.0118767, 0.0120253, 0.0121578, 0.01226, 0.0123325", \
            "0.0118531, 0.0120148, 0.0121336, 0.0122726, 0.0124131, 0.0125386, 0.0126376", \
            "0.01317, 0.0129968, 0.0130641, 0.013166, 0.0132954, 0.0134248, 0.0135339", \
            "0.016213, 0.0154942, 0.0154795, 0.0155115, 0.0155657, 0.0156769, 0.0157908" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0043195;
      rise_capacitance : 0.00431944;
      fall_capacitance : 0.00431956;
    }
  }
}
