/* yq_stdcell_slow_1p08V_125C: yq cells at mos_ss, 1.08 V, 125 C; written by 'yaqa char liberty' */

library (yq_stdcell_slow_1p08V_125C) {
  comment : "yaqa char: ngspice on each cell's extracted netlist with parasitics; input edges shaped like a kit inverter chain's";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (yq_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : yq_stdcell_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (yq_inv_1) {
    area : 12.7008;
    cell_footprint : "yq_inv";
    cell_leakage_power : 1143.51;
    leakage_power () {
      value : 1076.85;
      when : "!A";
    }
    leakage_power () {
      value : 1210.17;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053307, 0.151029, 0.218454, 0.329824, 0.5162, 0.826752, 1.34429", \
            "0.088462, 0.194858, 0.263602, 0.37535, 0.561924, 0.872613, 1.39024", \
            "0.114935, 0.233946, 0.305444, 0.419908, 0.607338, 0.918154, 1.43586", \
            "0.154139, 0.302924, 0.381394, 0.502025, 0.69566, 1.00959, 1.52754", \
            "0.207124, 0.413278, 0.510559, 0.648268, 0.85598, 1.18284, 1.7102", \
            "0.273538, 0.572581, 0.707207, 0.886491, 1.13378, 1.49285, 2.0471", \
            "0.35177, 0.78518, 0.98166, 1.23682, 1.57133, 2.01823, 2.64608" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04776, 0.185583, 0.281937, 0.441291, 0.708119, 1.15283, 1.89402", \
            "0.060189, 0.191453, 0.285444, 0.442787, 0.708294, 1.15283, 1.89402", \
            "0.076878, 0.202847, 0.2949, 0.449351, 0.711883, 1.15355, 1.89403", \
            "0.108668, 0.2327, 0.320327, 0.470518, 0.727268, 1.1626, 1.89673", \
            "0.162537, 0.301343, 0.385323, 0.526935, 0.773841, 1.19827, 1.91893", \
            "0.247662, 0.430794, 0.522611, 0.662591, 0.89587, 1.29943, 1.9997", \
            "0.38038, 0.64691, 0.76634, 0.93025, 1.17247, 1.55847, 2.21901" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0500462, 0.133005, 0.190269, 0.28488, 0.443228, 0.707092, 1.14684", \
            "0.0872907, 0.185149, 0.244486, 0.339615, 0.498039, 0.761959, 1.20174", \
            "0.113446, 0.227488, 0.292486, 0.392569, 0.552622, 0.816521, 1.25629", \
            "0.152827, 0.297899, 0.372661, 0.484398, 0.65643, 0.926069, 1.36605", \
            "0.208434, 0.407358, 0.502347, 0.635519, 0.83072, 1.12645, 1.58376", \
            "0.282893, 0.56745, 0.697811, 0.872645, 1.11412, 1.4557, 1.96555", \
            "0.379778, 0.790106, 0.977357, 1.22284, 1.54814, 1.98453, 2.58937" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0384177, 0.147732, 0.224531, 0.351545, 0.564219, 0.918676, 1.50944", \
            "0.0549189, 0.159104, 0.231581, 0.354491, 0.564704, 0.91868, 1.50945", \
            "0.07155, 0.177458, 0.24899, 0.367808, 0.571737, 0.920277, 1.50946", \
            "0.101654, 0.213381, 0.286056, 0.404672, 0.602303, 0.938366, 1.515", \
            "0.152805, 0.283479, 0.358519, 0.47889, 0.678192, 1.00619, 1.56047", \
            "0.234987, 0.40696, 0.493329, 0.622401, 0.824954, 1.15806, 1.70605", \
            "0.365191, 0.612948, 0.725466, 0.880684, 1.10697, 1.45133, 2.00784" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00452869;
      rise_capacitance : 0.00452869;
      rise_capacitance_range (0.00346512, 0.00469069);
      fall_capacitance : 0.00436912;
      fall_capacitance_range (0.00341235, 0.00469106);
    }
  }
  cell (yq_nand2_1) {
    area : 36.288;
    cell_footprint : "yq_nand2";
    cell_leakage_power : 3438.72;
    leakage_power () {
      value : 3279.53;
      when : "!A&!B";
    }
    leakage_power () {
      value : 3368.49;
      when : "!A&B";
    }
    leakage_power () {
      value : 3355.93;
      when : "A&!B";
    }
    leakage_power () {
      value : 3750.93;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220918, 0.320905, 0.38858, 0.500121, 0.686603, 0.997218, 1.51479", \
            "0.260774, 0.360765, 0.428469, 0.540017, 0.726504, 1.03712, 1.5547", \
            "0.294686, 0.394684, 0.462396, 0.573988, 0.760488, 1.07111, 1.58869", \
            "0.350824, 0.450871, 0.518618, 0.630292, 0.816975, 1.12761, 1.64525", \
            "0.434546, 0.534716, 0.602471, 0.714115, 0.900676, 1.21134, 1.72893", \
            "0.548909, 0.649476, 0.71724, 0.828892, 1.01544, 1.32613, 1.84376", \
            "0.69396, 0.79577, 0.86353, 0.97517, 1.16189, 1.4726, 1.99025" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053902, 0.18815, 0.284181, 0.443427, 0.710223, 1.15492, 1.8961", \
            "0.05397, 0.188164, 0.284192, 0.443438, 0.710234, 1.15493, 1.89611", \
            "0.054084, 0.188179, 0.2842, 0.443449, 0.710254, 1.15494, 1.89612", \
            "0.054419, 0.188231, 0.284227, 0.443467, 0.710276, 1.15496, 1.89612", \
            "0.055317, 0.188377, 0.284281, 0.443478, 0.710272, 1.15496, 1.89612", \
            "0.057523, 0.188777, 0.284458, 0.443551, 0.71029, 1.15496, 1.89613", \
            "0.06277, 0.18992, 0.285, 0.44378, 0.71034, 1.15497, 1.89612" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.27422, 0.363699, 0.421536, 0.516466, 0.675012, 0.939002, 1.37882", \
            "0.31511, 0.404622, 0.462482, 0.557418, 0.715966, 0.979959, 1.41978", \
            "0.349532, 0.439119, 0.496996, 0.591992, 0.750567, 1.01456, 1.45439", \
            "0.407132, 0.496858, 0.554759, 0.649756, 0.808392, 1.0724, 1.51222", \
            "0.496101, 0.586177, 0.644126, 0.739162, 0.897826, 1.16184, 1.60168", \
            "0.624695, 0.715646, 0.773673, 0.868763, 1.02749, 1.29153, 1.73138", \
            "0.80206, 0.895232, 0.953453, 1.04856, 1.20722, 1.47124, 1.91109" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050993, 0.154739, 0.23008, 0.356273, 0.568661, 0.92306, 1.51381", \
            "0.051079, 0.15477, 0.230104, 0.356289, 0.568667, 0.923064, 1.51381", \
            "0.05126, 0.154838, 0.230149, 0.35633, 0.568693, 0.923076, 1.51381", \
            "0.051631, 0.154957, 0.230201, 0.356352, 0.568725, 0.923098, 1.51383", \
            "0.052559, 0.155267, 0.230371, 0.356418, 0.568738, 0.923105, 1.51384", \
            "0.054854, 0.156088, 0.230813, 0.356602, 0.568786, 0.923118, 1.51383", \
            "0.060175, 0.158315, 0.232145, 0.357199, 0.569007, 0.92315, 1.51384" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.227632, 0.32763, 0.395311, 0.506857, 0.693343, 1.00396, 1.52154", \
            "0.268458, 0.36846, 0.436166, 0.547718, 0.73421, 1.04483, 1.56241", \
            "0.303389, 0.4034, 0.471121, 0.582756, 0.769275, 1.0799, 1.59748", \
            "0.361816, 0.46187, 0.529622, 0.641311, 0.828035, 1.13867, 1.65631", \
            "0.449995, 0.550159, 0.617923, 0.729613, 0.91628, 1.22694, 1.74454", \
            "0.571763, 0.672278, 0.740046, 0.851752, 1.03841, 1.34911, 1.86674", \
            "0.72746, 0.82908, 0.89684, 1.00848, 1.19517, 1.50589, 2.02354" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053964, 0.188163, 0.284189, 0.443432, 0.710225, 1.15492, 1.89611", \
            "0.054025, 0.188175, 0.2842, 0.443443, 0.710231, 1.15493, 1.8961", \
            "0.054128, 0.188189, 0.284211, 0.443468, 0.71025, 1.15494, 1.89611", \
            "0.054429, 0.188241, 0.284233, 0.443476, 0.710285, 1.15496, 1.89612", \
            "0.055244, 0.188369, 0.284281, 0.443497, 0.710284, 1.15495, 1.89613", \
            "0.057294, 0.188728, 0.284442, 0.44354, 0.71029, 1.15496, 1.89612", \
            "0.06219, 0.18978, 0.28494, 0.44374, 0.71035, 1.15497, 1.89614" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.281333, 0.370813, 0.42865, 0.52358, 0.682125, 0.946116, 1.38594", \
            "0.320017, 0.409523, 0.467382, 0.562315, 0.720863, 0.984854, 1.42468", \
            "0.35235, 0.441918, 0.499788, 0.594779, 0.75335, 1.01734, 1.45717", \
            "0.407702, 0.497395, 0.555285, 0.650277, 0.808913, 1.07291, 1.51274", \
            "0.495809, 0.585805, 0.643739, 0.738761, 0.897412, 1.16142, 1.60125", \
            "0.626101, 0.716799, 0.774811, 0.869894, 1.02863, 1.29265, 1.7325", \
            "0.809977, 0.902425, 0.96059, 1.05569, 1.21436, 1.47838, 1.91823" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050993, 0.15474, 0.230079, 0.356272, 0.568661, 0.923056, 1.5138", \
            "0.051051, 0.15476, 0.230104, 0.356285, 0.56867, 0.923059, 1.5138", \
            "0.051199, 0.154818, 0.230135, 0.356312, 0.568698, 0.923083, 1.51382", \
            "0.05151, 0.154924, 0.23018, 0.356344, 0.568732, 0.923101, 1.51383", \
            "0.052279, 0.155193, 0.230335, 0.356406, 0.56874, 0.923107, 1.51384", \
            "0.054112, 0.155862, 0.230702, 0.356558, 0.568787, 0.923111, 1.51383", \
            "0.05846, 0.157616, 0.231742, 0.357038, 0.568956, 0.92313, 1.51384" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00431172;
      rise_capacitance : 0.00426924;
      rise_capacitance_range (0.00327428, 0.0043208);
      fall_capacitance : 0.00431172;
      fall_capacitance_range (0.00356431, 0.00432175);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00428234;
      rise_capacitance : 0.00428234;
      rise_capacitance_range (0.00364556, 0.00431688);
      fall_capacitance : 0.00420024;
      fall_capacitance_range (0.00351844, 0.00426025);
    }
  }
  cell (yq_nor2_1) {
    area : 32.6592;
    cell_footprint : "yq_nor2";
    cell_leakage_power : 3285.5;
    leakage_power () {
      value : 2799.99;
      when : "!A&!B";
    }
    leakage_power () {
      value : 3477.75;
      when : "!A&B";
    }
    leakage_power () {
      value : 3623.02;
      when : "A&!B";
    }
    leakage_power () {
      value : 3241.24;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.319853, 0.420658, 0.488525, 0.60026, 0.786936, 1.09774, 1.61551", \
            "0.351744, 0.452596, 0.520516, 0.632289, 0.819014, 1.12988, 1.64771", \
            "0.379708, 0.480564, 0.548475, 0.660287, 0.847032, 1.15792, 1.67578", \
            "0.429623, 0.530495, 0.59842, 0.710289, 0.897236, 1.20814, 1.72606", \
            "0.51027, 0.611247, 0.679151, 0.790967, 0.977742, 1.28866, 1.80653", \
            "0.627668, 0.728966, 0.79684, 0.908645, 1.09541, 1.40627, 1.92411", \
            "0.78763, 0.88998, 0.9578, 1.06949, 1.25615, 1.56687, 2.08456" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056171, 0.188649, 0.284432, 0.443532, 0.710247, 1.15492, 1.8961", \
            "0.056204, 0.188657, 0.284448, 0.443543, 0.710261, 1.15493, 1.8961", \
            "0.056296, 0.188681, 0.284452, 0.443568, 0.710277, 1.15494, 1.89612", \
            "0.056571, 0.188731, 0.28448, 0.443568, 0.710304, 1.15496, 1.89613", \
            "0.057432, 0.188909, 0.284573, 0.443612, 0.710318, 1.15496, 1.89613", \
            "0.059443, 0.189337, 0.284781, 0.443727, 0.71036, 1.15498, 1.89614", \
            "0.06392, 0.19043, 0.28535, 0.44399, 0.71049, 1.155, 1.89613" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.221489, 0.310422, 0.368185, 0.463079, 0.621605, 0.885582, 1.3254", \
            "0.268463, 0.357431, 0.41522, 0.510123, 0.668655, 0.932635, 1.37245", \
            "0.304927, 0.393946, 0.451747, 0.546693, 0.705248, 0.969229, 1.40905", \
            "0.364028, 0.453161, 0.511001, 0.606012, 0.764735, 1.02872, 1.46854", \
            "0.453704, 0.543089, 0.600965, 0.695985, 0.854659, 1.11867, 1.5585", \
            "0.581814, 0.671872, 0.7298, 0.824835, 0.983476, 1.24751, 1.68736", \
            "0.754745, 0.846696, 0.904773, 0.999817, 1.1585, 1.42255, 1.86241" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049882, 0.154338, 0.229868, 0.356195, 0.568647, 0.923062, 1.51381", \
            "0.04996, 0.154366, 0.229887, 0.356207, 0.568656, 0.923069, 1.5138", \
            "0.050072, 0.154397, 0.229901, 0.356241, 0.568676, 0.923077, 1.51382", \
            "0.050338, 0.154473, 0.22994, 0.356231, 0.568712, 0.923108, 1.51383", \
            "0.051032, 0.154667, 0.230032, 0.356267, 0.568726, 0.923106, 1.51383", \
            "0.052906, 0.155245, 0.230315, 0.356358, 0.568736, 0.92311, 1.51383", \
            "0.057646, 0.157059, 0.231297, 0.356767, 0.568834, 0.923114, 1.51383" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.31162, 0.412167, 0.479917, 0.591508, 0.778019, 1.08865, 1.60622", \
            "0.34408, 0.444632, 0.512398, 0.62399, 0.810503, 1.12113, 1.63871", \
            "0.375649, 0.476221, 0.543983, 0.655598, 0.842118, 1.15275, 1.67032", \
            "0.432074, 0.532701, 0.600491, 0.712188, 0.898909, 1.20955, 1.72717", \
            "0.520899, 0.621701, 0.689492, 0.801149, 0.987698, 1.29836, 1.81594", \
            "0.646688, 0.747991, 0.815791, 0.927473, 1.11404, 1.42472, 1.94234", \
            "0.81377, 0.91656, 0.98436, 1.09601, 1.28257, 1.59326, 2.11089" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056173, 0.188648, 0.284432, 0.443531, 0.710254, 1.15493, 1.8961", \
            "0.056223, 0.188664, 0.28445, 0.443545, 0.710253, 1.15493, 1.89611", \
            "0.05634, 0.18869, 0.28446, 0.443573, 0.710276, 1.15494, 1.89611", \
            "0.056672, 0.188753, 0.284496, 0.443585, 0.710309, 1.15496, 1.89613", \
            "0.057678, 0.188957, 0.284596, 0.443638, 0.710328, 1.15497, 1.89613", \
            "0.060088, 0.189445, 0.284829, 0.443739, 0.71038, 1.15498, 1.89614", \
            "0.06555, 0.19077, 0.28548, 0.44404, 0.71048, 1.15501, 1.89614" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213844, 0.302743, 0.360498, 0.455387, 0.613909, 0.877884, 1.3177", \
            "0.259285, 0.348226, 0.406011, 0.500913, 0.65944, 0.923419, 1.36323", \
            "0.294021, 0.383016, 0.440809, 0.535738, 0.694277, 0.95826, 1.39808", \
            "0.349807, 0.43893, 0.496759, 0.591741, 0.75038, 1.01437, 1.45419", \
            "0.433705, 0.523117, 0.580997, 0.676038, 0.834769, 1.09878, 1.53861", \
            "0.552294, 0.642484, 0.700422, 0.795468, 0.954135, 1.21817, 1.65803", \
            "0.710234, 0.802597, 0.860711, 0.955765, 1.11447, 1.37851, 1.81837" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049811, 0.154312, 0.229853, 0.356186, 0.568643, 0.923057, 1.5138", \
            "0.049901, 0.154341, 0.229875, 0.356202, 0.568654, 0.923063, 1.51381", \
            "0.050025, 0.154378, 0.229894, 0.356226, 0.568683, 0.923075, 1.51382", \
            "0.05032, 0.154464, 0.229935, 0.356238, 0.568713, 0.923087, 1.51382", \
            "0.051095, 0.154677, 0.23003, 0.356272, 0.568725, 0.923105, 1.51382", \
            "0.053206, 0.155347, 0.230358, 0.356389, 0.568744, 0.923113, 1.51383", \
            "0.05852, 0.157438, 0.231528, 0.356881, 0.568852, 0.92311, 1.51383" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00445534;
      rise_capacitance : 0.00445534;
      rise_capacitance_range (0.00379984, 0.0045263);
      fall_capacitance : 0.00437888;
      fall_capacitance_range (0.0036758, 0.00454338);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0047727;
      rise_capacitance : 0.0047727;
      rise_capacitance_range (0.00409906, 0.00477706);
      fall_capacitance : 0.00457266;
      fall_capacitance_range (0.00344721, 0.00477701);
    }
  }
}
