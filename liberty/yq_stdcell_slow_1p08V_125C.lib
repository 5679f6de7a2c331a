/* yq_stdcell_slow_1p08V_125C: yq cells at mos_ss, 1.08 V, 125 C; written by 'yaqa char liberty' */

library (yq_stdcell_slow_1p08V_125C) {
  comment : "yaqa char: ngspice on each cell's netlist; input edges shaped like a kit inverter chain's";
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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00427976, 0.00442995, 0.00445004, 0.0044643, 0.00447313, 0.00447537, 0.00446869", \
            "0.0040098, 0.00426099, 0.00432267, 0.00437484, 0.00441374, 0.0044389, 0.00444774", \
            "0.0039633, 0.00417053, 0.0042421, 0.00430897, 0.00436562, 0.00440635, 0.0044285", \
            "0.00400539, 0.00409991, 0.0041596, 0.00422858, 0.0042971, 0.00435638, 0.00439766", \
            "0.00424847, 0.00414473, 0.00415473, 0.00418756, 0.00423924, 0.00430112, 0.00435707", \
            "0.00493877, 0.00450062, 0.0044071, 0.00433945, 0.00430723, 0.00431287, 0.00434404", \
            "0.00662461, 0.00560811, 0.00532026, 0.00504565, 0.00480869, 0.00463251, 0.00452604" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00474543, 0.00487432, 0.00489013, 0.00490151, 0.00490971, 0.00491623, 0.00492195", \
            "0.00444997, 0.0047301, 0.00478612, 0.00483096, 0.00486386, 0.00488678, 0.0049033", \
            "0.00437711, 0.00464026, 0.00471347, 0.00477529, 0.00482477, 0.00486066, 0.004886", \
            "0.00439937, 0.00455457, 0.00462846, 0.00470268, 0.00476777, 0.00482028, 0.00485934", \
            "0.00463883, 0.00457632, 0.00460607, 0.00465673, 0.00471785, 0.00477815, 0.00482901", \
            "0.00534583, 0.00492641, 0.00484572, 0.00479639, 0.00478297, 0.00480117, 0.00483249", \
            "0.00706322, 0.00606943, 0.00578342, 0.00551507, 0.00529078, 0.00513136, 0.00503605" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00350887;
      rise_capacitance : 0.00354386;
      rise_capacitance_range (0.00336998, 0.00551866);
      fall_capacitance : 0.00347387;
      fall_capacitance_range (0.00332082, 0.00551395);
    }
  }
  cell (yq_nand2_1) {
    area : 36.288;
    cell_footprint : "yq_nand2";
    cell_leakage_power : 3438.71;
    leakage_power () {
      value : 3279.53;
      when : "!A&!B";
    }
    leakage_power () {
      value : 3368.49;
      when : "!A&B";
    }
    leakage_power () {
      value : 3355.92;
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
            "0.221342, 0.321329, 0.389005, 0.500546, 0.687028, 0.997643, 1.51522", \
            "0.261183, 0.361175, 0.428878, 0.540426, 0.726913, 1.03753, 1.55511", \
            "0.295111, 0.395111, 0.462822, 0.574417, 0.760917, 1.07154, 1.58912", \
            "0.351303, 0.45135, 0.519097, 0.630773, 0.817458, 1.12809, 1.64573", \
            "0.435118, 0.535291, 0.603047, 0.714691, 0.901253, 1.21192, 1.72951", \
            "0.549621, 0.650192, 0.717953, 0.829608, 1.01615, 1.32684, 1.84448", \
            "0.69485, 0.79667, 0.86443, 0.97607, 1.16278, 1.47349, 1.99115" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053903, 0.188149, 0.284181, 0.443427, 0.710218, 1.15493, 1.89611", \
            "0.053974, 0.188162, 0.284196, 0.443437, 0.710224, 1.15493, 1.89611", \
            "0.054083, 0.188181, 0.2842, 0.44345, 0.710245, 1.15494, 1.89612", \
            "0.054422, 0.188232, 0.284225, 0.443466, 0.710272, 1.15495, 1.89612", \
            "0.055323, 0.188379, 0.284287, 0.443484, 0.710276, 1.15496, 1.89612", \
            "0.057551, 0.188774, 0.284457, 0.443556, 0.71029, 1.15496, 1.89613", \
            "0.06284, 0.18994, 0.28499, 0.44377, 0.71035, 1.15496, 1.89613" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.274879, 0.36436, 0.422197, 0.517128, 0.675674, 0.939664, 1.37949", \
            "0.315718, 0.405231, 0.463092, 0.558027, 0.716576, 0.980569, 1.42039", \
            "0.35014, 0.439729, 0.497606, 0.592601, 0.751175, 1.01517, 1.45499", \
            "0.407768, 0.497497, 0.555397, 0.650395, 0.809031, 1.07303, 1.51286", \
            "0.496807, 0.586886, 0.644837, 0.739872, 0.898539, 1.16256, 1.60239", \
            "0.62552, 0.716473, 0.774502, 0.869591, 1.02832, 1.29236, 1.73221", \
            "0.803039, 0.896221, 0.954445, 1.04955, 1.20821, 1.47223, 1.91208" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050993, 0.15474, 0.23008, 0.356273, 0.568661, 0.923058, 1.5138", \
            "0.051082, 0.154772, 0.230109, 0.356287, 0.568667, 0.923064, 1.51381", \
            "0.051262, 0.15484, 0.230147, 0.35633, 0.568705, 0.923077, 1.51382", \
            "0.051638, 0.15496, 0.230199, 0.356351, 0.568736, 0.923098, 1.51382", \
            "0.052571, 0.155273, 0.230369, 0.356418, 0.568734, 0.923102, 1.51383", \
            "0.054856, 0.156087, 0.230813, 0.356595, 0.568788, 0.923109, 1.51382", \
            "0.060142, 0.158317, 0.232133, 0.357199, 0.569006, 0.92315, 1.51384" \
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
            "0.227844, 0.327843, 0.395524, 0.50707, 0.693556, 1.00417, 1.52175", \
            "0.268677, 0.368679, 0.436385, 0.547938, 0.734429, 1.04505, 1.56263", \
            "0.303622, 0.403634, 0.471355, 0.582991, 0.769511, 1.08013, 1.59772", \
            "0.362089, 0.462143, 0.529896, 0.641586, 0.828308, 1.13895, 1.65658", \
            "0.450346, 0.550511, 0.618275, 0.729966, 0.916635, 1.2273, 1.74489", \
            "0.572238, 0.672754, 0.740521, 0.852229, 1.03889, 1.34959, 1.86722", \
            "0.72811, 0.82973, 0.89749, 1.00913, 1.19582, 1.50653, 2.02419" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05397, 0.188164, 0.284189, 0.443432, 0.710222, 1.15492, 1.89611", \
            "0.05403, 0.188176, 0.284201, 0.443443, 0.710231, 1.15493, 1.8961", \
            "0.054132, 0.188189, 0.284212, 0.44347, 0.710244, 1.15494, 1.89611", \
            "0.054433, 0.188239, 0.284233, 0.443476, 0.710281, 1.15495, 1.89613", \
            "0.05525, 0.188367, 0.284285, 0.443498, 0.710288, 1.15495, 1.89613", \
            "0.057301, 0.188725, 0.284443, 0.443534, 0.71029, 1.15495, 1.89612", \
            "0.06217, 0.18979, 0.28493, 0.44374, 0.71036, 1.15497, 1.89614" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.281644, 0.371126, 0.428963, 0.523894, 0.682439, 0.946429, 1.38625", \
            "0.320329, 0.409836, 0.467695, 0.562628, 0.721176, 0.985167, 1.42499", \
            "0.352671, 0.442241, 0.500112, 0.595102, 0.753673, 1.01767, 1.45749", \
            "0.408049, 0.497745, 0.555635, 0.650626, 0.809262, 1.07326, 1.51309", \
            "0.496218, 0.586216, 0.644151, 0.739173, 0.897825, 1.16183, 1.60166", \
            "0.626623, 0.717323, 0.775336, 0.870419, 1.02916, 1.29318, 1.73302", \
            "0.810664, 0.903116, 0.961286, 1.05638, 1.21505, 1.47907, 1.91892" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050996, 0.154741, 0.23008, 0.356273, 0.568661, 0.923053, 1.5138", \
            "0.051052, 0.154763, 0.230106, 0.356283, 0.568667, 0.923066, 1.51381", \
            "0.051204, 0.15482, 0.230138, 0.35631, 0.568695, 0.92308, 1.51381", \
            "0.051515, 0.154925, 0.230183, 0.356343, 0.568732, 0.9231, 1.51383", \
            "0.052285, 0.155192, 0.230335, 0.356406, 0.568736, 0.923104, 1.51383", \
            "0.054133, 0.155868, 0.2307, 0.356554, 0.568793, 0.923106, 1.51383", \
            "0.058475, 0.157635, 0.231739, 0.357045, 0.568963, 0.92314, 1.51383" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184869, 0.0187404, 0.0187872, 0.0188206, 0.0188417, 0.0188527, 0.0188543", \
            "0.0181281, 0.018379, 0.0184271, 0.0184618, 0.0184857, 0.0184987, 0.0185032", \
            "0.0179727, 0.0182215, 0.0182701, 0.0183034, 0.0183286, 0.0183449, 0.0183521", \
            "0.0178824, 0.0181281, 0.0181821, 0.0182266, 0.0182632, 0.0182842, 0.0182969", \
            "0.0179927, 0.0182314, 0.0182888, 0.0183333, 0.0183578, 0.0183849, 0.018405", \
            "0.0185612, 0.0187872, 0.0188505, 0.018903, 0.0189373, 0.018972, 0.0189996", \
            "0.0201423, 0.0203452, 0.0204116, 0.0204754, 0.020536, 0.0205795, 0.0206149" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179655, 0.0182363, 0.018286, 0.0183234, 0.0183509, 0.0183726, 0.0183923", \
            "0.0176467, 0.0179164, 0.017967, 0.0180057, 0.0180345, 0.0180564, 0.0180769", \
            "0.0175224, 0.017792, 0.0178444, 0.0178847, 0.017915, 0.0179379, 0.0179588", \
            "0.0174672, 0.017736, 0.0177915, 0.0178339, 0.0178647, 0.0178901, 0.0179121", \
            "0.0176122, 0.0178786, 0.0179394, 0.0179887, 0.0180283, 0.0180561, 0.0180809", \
            "0.0182134, 0.0184712, 0.0185386, 0.0185982, 0.0186499, 0.018685, 0.0187134", \
            "0.0198023, 0.020049, 0.0201205, 0.0201867, 0.0202402, 0.0202826, 0.0203173" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186679, 0.0189387, 0.0189946, 0.0190389, 0.0190727, 0.0190968, 0.0191126", \
            "0.0184013, 0.0186663, 0.0187215, 0.0187661, 0.0188012, 0.0188277, 0.0188451", \
            "0.0182827, 0.0185442, 0.0186005, 0.0186464, 0.0186828, 0.0187112, 0.0187317", \
            "0.0182173, 0.0184733, 0.0185336, 0.0185878, 0.0186403, 0.0186722, 0.018697", \
            "0.0183378, 0.0185842, 0.0186467, 0.0187006, 0.0187425, 0.0187792, 0.0188106", \
            "0.0189026, 0.0191341, 0.0192003, 0.0192608, 0.0193122, 0.0193547, 0.0193913", \
            "0.0204456, 0.0206515, 0.0207192, 0.0207849, 0.0208456, 0.0208945, 0.0209369" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189195, 0.0191904, 0.01924, 0.0192774, 0.019305, 0.0193266, 0.0193463", \
            "0.0186683, 0.0189384, 0.0189885, 0.0190266, 0.0190547, 0.0190764, 0.0190968", \
            "0.0185459, 0.018816, 0.0188674, 0.0189065, 0.0189354, 0.0189582, 0.0189788", \
            "0.0184373, 0.0187073, 0.0187611, 0.0188018, 0.0188317, 0.0188562, 0.0188778", \
            "0.0184245, 0.0186933, 0.0187517, 0.0187977, 0.0188338, 0.0188602, 0.0188833", \
            "0.0187286, 0.0189912, 0.0190561, 0.0191125, 0.0191617, 0.0191938, 0.0192209", \
            "0.0198982, 0.0201531, 0.0202229, 0.0202863, 0.0203367, 0.020376, 0.0204086" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00336054;
      rise_capacitance : 0.00331017;
      rise_capacitance_range (0.00306454, 0.00528108);
      fall_capacitance : 0.00341091;
      fall_capacitance_range (0.00312696, 0.00528213);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00371;
      rise_capacitance : 0.00391182;
      rise_capacitance_range (0.00337597, 0.00536605);
      fall_capacitance : 0.00350818;
      fall_capacitance_range (0.00328168, 0.00516272);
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
            "0.320693, 0.421497, 0.489363, 0.601097, 0.787771, 1.09858, 1.61634", \
            "0.352408, 0.453256, 0.521175, 0.632944, 0.819665, 1.13053, 1.64835", \
            "0.380312, 0.481163, 0.54907, 0.66088, 0.847621, 1.1585, 1.67635", \
            "0.430194, 0.531061, 0.598983, 0.710847, 0.897788, 1.20868, 1.7266", \
            "0.510835, 0.611809, 0.679709, 0.79152, 0.978285, 1.28919, 1.80705", \
            "0.628329, 0.729625, 0.797493, 0.909295, 1.09605, 1.4069, 1.92473", \
            "0.78863, 0.89098, 0.9588, 1.07049, 1.25714, 1.56786, 2.08554" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056181, 0.188652, 0.284433, 0.443533, 0.710253, 1.15493, 1.8961", \
            "0.056214, 0.188663, 0.284447, 0.443542, 0.71026, 1.15493, 1.8961", \
            "0.056301, 0.188683, 0.284458, 0.44357, 0.710279, 1.15495, 1.89612", \
            "0.056581, 0.188734, 0.284485, 0.443573, 0.710311, 1.15496, 1.89612", \
            "0.057441, 0.188914, 0.284571, 0.44361, 0.710316, 1.15496, 1.89613", \
            "0.059432, 0.189344, 0.284786, 0.443729, 0.71035, 1.15498, 1.89613", \
            "0.06396, 0.19044, 0.28535, 0.44399, 0.71049, 1.15499, 1.89613" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.221811, 0.310746, 0.368508, 0.463403, 0.621928, 0.885906, 1.32572", \
            "0.268788, 0.357758, 0.415547, 0.510449, 0.668982, 0.932961, 1.37278", \
            "0.30526, 0.39428, 0.452081, 0.547028, 0.705584, 0.969565, 1.40938", \
            "0.364381, 0.453517, 0.511357, 0.606368, 0.765092, 1.02908, 1.4689", \
            "0.454092, 0.543481, 0.601357, 0.696376, 0.855049, 1.11906, 1.55889", \
            "0.582256, 0.672318, 0.730246, 0.825281, 0.983924, 1.24796, 1.68781", \
            "0.755259, 0.847219, 0.9053, 1.00034, 1.15903, 1.42307, 1.86294" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049883, 0.154339, 0.229869, 0.356195, 0.568647, 0.923058, 1.5138", \
            "0.04996, 0.154363, 0.22989, 0.356206, 0.568655, 0.923063, 1.5138", \
            "0.050073, 0.154395, 0.229904, 0.356241, 0.56867, 0.923072, 1.51382", \
            "0.050344, 0.154473, 0.229941, 0.356232, 0.568705, 0.923101, 1.51384", \
            "0.051042, 0.154669, 0.230032, 0.356264, 0.568726, 0.923106, 1.51383", \
            "0.052931, 0.155244, 0.230316, 0.356353, 0.568739, 0.923104, 1.51383", \
            "0.057631, 0.157078, 0.231307, 0.356774, 0.568839, 0.92312, 1.51383" \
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
            "0.312032, 0.412581, 0.480331, 0.591923, 0.778434, 1.08906, 1.60664", \
            "0.344483, 0.445038, 0.512804, 0.624397, 0.810909, 1.12154, 1.63912", \
            "0.376049, 0.476622, 0.544384, 0.655999, 0.842521, 1.15315, 1.67073", \
            "0.432485, 0.533114, 0.600903, 0.712602, 0.899325, 1.20997, 1.72759", \
            "0.521363, 0.622168, 0.689959, 0.801614, 0.988165, 1.29883, 1.8164", \
            "0.647248, 0.748555, 0.816354, 0.928036, 1.1146, 1.42528, 1.9429", \
            "0.81446, 0.91726, 0.98506, 1.09671, 1.28327, 1.59395, 2.11159" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056178, 0.188651, 0.284433, 0.443533, 0.71025, 1.15492, 1.8961", \
            "0.056234, 0.188664, 0.28445, 0.443544, 0.710256, 1.15492, 1.89611", \
            "0.056348, 0.188691, 0.284458, 0.443573, 0.710274, 1.15495, 1.89611", \
            "0.056683, 0.188753, 0.284495, 0.443587, 0.710314, 1.15496, 1.89612", \
            "0.057693, 0.188958, 0.284598, 0.443642, 0.710322, 1.15496, 1.89613", \
            "0.060083, 0.189451, 0.284828, 0.443747, 0.71037, 1.15498, 1.89614", \
            "0.06562, 0.19079, 0.28549, 0.44403, 0.71048, 1.15501, 1.89614" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213927, 0.302827, 0.360582, 0.455471, 0.613993, 0.877968, 1.31778", \
            "0.259377, 0.348319, 0.406104, 0.501006, 0.659533, 0.923512, 1.36333", \
            "0.294127, 0.383123, 0.440915, 0.535845, 0.694384, 0.958368, 1.39818", \
            "0.349941, 0.439065, 0.496895, 0.591877, 0.750517, 1.01451, 1.45433", \
            "0.43389, 0.523302, 0.581183, 0.676223, 0.834954, 1.09896, 1.5388", \
            "0.552564, 0.642755, 0.700693, 0.795739, 0.954405, 1.21844, 1.6583", \
            "0.71063, 0.802997, 0.861112, 0.956165, 1.11487, 1.37891, 1.81877" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049811, 0.154313, 0.229852, 0.356186, 0.568643, 0.923053, 1.5138", \
            "0.049903, 0.15434, 0.229876, 0.356202, 0.568654, 0.92306, 1.5138", \
            "0.050025, 0.154379, 0.229895, 0.356226, 0.568685, 0.923078, 1.51382", \
            "0.050322, 0.154463, 0.229935, 0.356237, 0.568717, 0.92309, 1.51382", \
            "0.051094, 0.154678, 0.230031, 0.356271, 0.568719, 0.923099, 1.51383", \
            "0.053207, 0.155349, 0.23036, 0.35639, 0.568745, 0.923113, 1.51383", \
            "0.05851, 0.15745, 0.231528, 0.356882, 0.568853, 0.923121, 1.51383" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189321, 0.0191935, 0.0192573, 0.0193093, 0.0193472, 0.0193719, 0.0193843", \
            "0.018699, 0.0189563, 0.0190196, 0.0190715, 0.0191106, 0.019137, 0.0191516", \
            "0.0186048, 0.0188593, 0.0189213, 0.0189706, 0.0190096, 0.0190378, 0.0190547", \
            "0.018519, 0.0187682, 0.0188317, 0.0188869, 0.0189366, 0.0189674, 0.0189878", \
            "0.0185065, 0.0187457, 0.0188087, 0.0188617, 0.0188967, 0.0189292, 0.0189537", \
            "0.018791, 0.0190149, 0.0190794, 0.0191385, 0.0191891, 0.0192229, 0.0192489", \
            "0.0199565, 0.0201608, 0.0202256, 0.020287, 0.0203388, 0.0203772, 0.0204047" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189307, 0.0192179, 0.019272, 0.0193182, 0.0193597, 0.0193993, 0.01944", \
            "0.0186303, 0.0189134, 0.018967, 0.0190138, 0.0190552, 0.019095, 0.0191358", \
            "0.0184909, 0.0187726, 0.0188269, 0.0188709, 0.0189123, 0.0189518, 0.0189927", \
            "0.018398, 0.0186786, 0.0187374, 0.0187886, 0.0188376, 0.0188783, 0.0189195", \
            "0.018496, 0.0187737, 0.0188361, 0.0188891, 0.0189334, 0.018975, 0.0190164", \
            "0.0190504, 0.0193206, 0.0193888, 0.0194477, 0.0194944, 0.0195395, 0.0195826", \
            "0.0205982, 0.0208453, 0.0209188, 0.0209861, 0.0210455, 0.0210952, 0.0211401" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178262, 0.0180753, 0.0181334, 0.0181785, 0.0182084, 0.0182246, 0.0182273", \
            "0.0175221, 0.0177693, 0.0178273, 0.0178732, 0.0179053, 0.0179232, 0.0179287", \
            "0.017425, 0.0176703, 0.0177281, 0.0177715, 0.0178042, 0.0178245, 0.0178326", \
            "0.017392, 0.0176329, 0.017694, 0.017746, 0.0177918, 0.0178165, 0.0178292", \
            "0.0175425, 0.0177744, 0.0178361, 0.017887, 0.0179183, 0.0179486, 0.0179694", \
            "0.01812, 0.0183374, 0.0184027, 0.0184619, 0.0185063, 0.0185439, 0.0185718", \
            "0.0196403, 0.0198354, 0.0199013, 0.0199662, 0.0200163, 0.0200612, 0.0200967" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184455, 0.0187078, 0.0187498, 0.0187817, 0.018807, 0.0188287, 0.0188507", \
            "0.0180851, 0.018348, 0.0183918, 0.0184254, 0.0184514, 0.018474, 0.0184968", \
            "0.0179072, 0.0181713, 0.0182163, 0.0182481, 0.0182742, 0.0182974, 0.018321", \
            "0.0177837, 0.0180503, 0.0181006, 0.0181389, 0.0181673, 0.0181924, 0.0182172", \
            "0.0178668, 0.0181352, 0.018193, 0.0182412, 0.0182847, 0.0183126, 0.0183395", \
            "0.0184199, 0.0186835, 0.0187488, 0.0188034, 0.0188443, 0.018879, 0.0189094", \
            "0.0199823, 0.0202271, 0.0202997, 0.0203641, 0.0204223, 0.0204644, 0.0204999" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00367237;
      rise_capacitance : 0.0036039;
      rise_capacitance_range (0.00329262, 0.00537647);
      fall_capacitance : 0.00374083;
      fall_capacitance_range (0.00324503, 0.00553346);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00359674;
      rise_capacitance : 0.00380202;
      rise_capacitance_range (0.00341133, 0.00564404);
      fall_capacitance : 0.00339147;
      fall_capacitance_range (0.00319319, 0.00562401);
    }
  }
}
