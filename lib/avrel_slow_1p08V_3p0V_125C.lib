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
    area : 186.278;
    cell_leakage_power : 526.75;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VDDH) { voltage_name : VDDH; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { value : 209.106; when : "!A&!X"; }
    leakage_power () { value : 844.394; when : "A&X"; }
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
            "0.939516, 1.25306, 1.4294, 1.7091, 2.17961, 2.96102, 4.26101", \
            "0.980561, 1.29411, 1.47045, 1.75016, 2.22068, 3.00208, 4.30195", \
            "1.02173, 1.33532, 1.51165, 1.79133, 2.26187, 3.04328, 4.34331", \
            "1.10578, 1.41931, 1.59566, 1.87532, 2.34585, 3.12726, 4.42728", \
            "1.27855, 1.59208, 1.7684, 2.04803, 2.51849, 3.29988, 4.59992", \
            "1.63733, 1.95094, 2.1273, 2.40689, 2.87709, 3.65812, 4.95792", \
            "2.38704, 2.70068, 2.87679, 3.15541, 3.62411, 4.40316, 5.70101" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.194322, 0.518912, 0.737562, 1.11822, 1.77905, 2.8959, 4.77044", \
            "0.194333, 0.518898, 0.737446, 1.1182, 1.77893, 2.89604, 4.77595", \
            "0.194529, 0.518881, 0.737319, 1.11801, 1.77905, 2.89625, 4.76894", \
            "0.194469, 0.518874, 0.737452, 1.11795, 1.7785, 2.89687, 4.76672", \
            "0.19437, 0.518912, 0.73722, 1.11808, 1.77908, 2.8955, 4.77157", \
            "0.194365, 0.51904, 0.737512, 1.11797, 1.77895, 2.89568, 4.77476", \
            "0.194661, 0.519789, 0.737974, 1.11877, 1.77954, 2.898, 4.77487" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.43638, 2.72413, 2.85983, 3.04294, 3.29236, 3.63434, 4.1122", \
            "2.45858, 2.74656, 2.88237, 3.06559, 3.31476, 3.6565, 4.13491", \
            "2.48613, 2.77395, 2.9098, 3.09296, 3.34249, 3.68433, 4.16224", \
            "2.53895, 2.82644, 2.96227, 3.14548, 3.39482, 3.73672, 4.21493", \
            "2.61961, 2.90714, 3.04296, 3.22634, 3.47535, 3.81732, 4.29528", \
            "2.72485, 3.01214, 3.14798, 3.33142, 3.58043, 3.92201, 4.40038", \
            "2.88211, 3.16941, 3.305, 3.48816, 3.73737, 4.07939, 4.5575" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.372429, 0.552639, 0.636841, 0.758964, 0.941204, 1.22291, 1.66782", \
            "0.372387, 0.55265, 0.637653, 0.758963, 0.941402, 1.22282, 1.66776", \
            "0.372348, 0.55223, 0.637014, 0.758965, 0.941392, 1.22292, 1.66789", \
            "0.372309, 0.551966, 0.637423, 0.758965, 0.9413, 1.22271, 1.66749", \
            "0.372399, 0.552244, 0.637083, 0.758886, 0.941396, 1.22293, 1.66783", \
            "0.371529, 0.551895, 0.637496, 0.758848, 0.941411, 1.22202, 1.66786", \
            "0.37203, 0.552208, 0.637556, 0.759131, 0.94089, 1.22287, 1.66764" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.189958, 0.166872, 0.162479, 0.158312, 0.154559, 0.151288, 0.14817", \
            "0.189199, 0.166106, 0.161716, 0.157556, 0.153805, 0.150536, 0.147251", \
            "0.18889, 0.165796, 0.161405, 0.157229, 0.153485, 0.150206, 0.147129", \
            "0.188684, 0.165578, 0.16119, 0.157011, 0.153262, 0.14992, 0.146907", \
            "0.188997, 0.1659, 0.161513, 0.157319, 0.153531, 0.150222, 0.147107", \
            "0.191377, 0.168311, 0.163917, 0.159673, 0.155767, 0.152306, 0.149055", \
            "0.203034, 0.180013, 0.175421, 0.170749, 0.166139, 0.161741, 0.157683" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.339668, 0.301279, 0.286331, 0.270107, 0.254305, 0.241163, 0.235161", \
            "0.338409, 0.300029, 0.285086, 0.268865, 0.253052, 0.239925, 0.234129", \
            "0.337712, 0.299327, 0.284374, 0.26816, 0.252355, 0.23923, 0.233608", \
            "0.336878, 0.298478, 0.283526, 0.267308, 0.251489, 0.2384, 0.233038", \
            "0.336146, 0.297741, 0.282789, 0.26656, 0.250747, 0.2377, 0.232792", \
            "0.335347, 0.296933, 0.281981, 0.265763, 0.249954, 0.237083, 0.232769", \
            "0.334552, 0.296128, 0.281179, 0.264969, 0.249175, 0.236962, 0.233106" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0196412;
      rise_capacitance : 0.0218822;
      fall_capacitance : 0.0174002;
    }
  }
}
