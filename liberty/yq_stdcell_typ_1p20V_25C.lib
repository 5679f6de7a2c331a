/* yq_stdcell_typ_1p20V_25C: yq cells at mos_tt, 1.20 V, 25 C; written by 'yaqa char liberty' */

library (yq_stdcell_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.20;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (yq_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : yq_stdcell_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (yq_inv_1) {
    area : 12.7008;
    cell_footprint : "yq_inv";
    cell_leakage_power : 122.156;
    leakage_power () {
      value : 151.165;
      when : "!A&Y";
    }
    leakage_power () {
      value : 93.1464;
      when : "A&!Y";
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
            "0.036761, 0.09971, 0.14279, 0.21391, 0.33287, 0.53107, 0.86135", \
            "0.065425, 0.13933, 0.18454, 0.25714, 0.37653, 0.57489, 0.90527", \
            "0.08429, 0.17269, 0.22117, 0.2968, 0.41906, 0.61836, 0.94886", \
            "0.11025, 0.22737, 0.28474, 0.36819, 0.49709, 0.70267, 1.03629", \
            "0.14346, 0.3075, 0.38364, 0.48731, 0.63446, 0.85491, 1.2018", \
            "0.18342, 0.41488, 0.52242, 0.66439, 0.85481, 1.1162, 1.4959", \
            "0.2278, 0.5502, 0.7032, 0.9057, 1.1724, 1.5214, 1.9895" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031249, 0.11971, 0.18199, 0.28509, 0.45773, 0.74546, 1.22501", \
            "0.046225, 0.12862, 0.18851, 0.28893, 0.45934, 0.74566, 1.22499", \
            "0.06197, 0.14281, 0.20052, 0.29877, 0.46606, 0.74925, 1.22572", \
            "0.08877, 0.17616, 0.23128, 0.32505, 0.48752, 0.76458, 1.2346", \
            "0.13099, 0.24115, 0.29916, 0.39032, 0.54462, 0.81137, 1.2699", \
            "0.19666, 0.35008, 0.42218, 0.52406, 0.6788, 0.933, 1.371", \
            "0.3018, 0.5201, 0.621, 0.7549, 0.9383, 1.205, 1.6274" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034246, 0.084625, 0.118886, 0.175467, 0.270144, 0.427895, 0.690787", \
            "0.063588, 0.130979, 0.169552, 0.228793, 0.324192, 0.481988, 0.744908", \
            "0.082637, 0.165589, 0.209261, 0.27491, 0.375954, 0.535771, 0.798689", \
            "0.110045, 0.220189, 0.274022, 0.350545, 0.464339, 0.637215, 0.906355", \
            "0.147351, 0.300881, 0.372601, 0.470141, 0.607151, 0.804741, 1.10221", \
            "0.19658, 0.41355, 0.51427, 0.64778, 0.82727, 1.07241, 1.41847", \
            "0.2603, 0.56478, 0.70794, 0.89733, 1.1474, 1.4761, 1.91643" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02439, 0.088927, 0.135068, 0.21164, 0.339859, 0.553558, 0.909719", \
            "0.040885, 0.105179, 0.148171, 0.219931, 0.343309, 0.554187, 0.909725", \
            "0.055507, 0.123096, 0.167192, 0.238358, 0.357703, 0.561725, 0.911511", \
            "0.080442, 0.157529, 0.202964, 0.276217, 0.396133, 0.593778, 0.930509", \
            "0.120607, 0.218672, 0.269707, 0.347113, 0.47043, 0.67199, 1.00073", \
            "0.18435, 0.32041, 0.38474, 0.47525, 0.60987, 0.81774, 1.15571", \
            "0.28746, 0.4824, 0.57149, 0.6904, 0.85412, 1.08852, 1.44369" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0048742;
      rise_capacitance : 0.0048742;
      rise_capacitance_range (0.00363527, 0.00488262);
      fall_capacitance : 0.00481927;
      fall_capacitance_range (0.00357286, 0.00488299);
    }
  }
}
