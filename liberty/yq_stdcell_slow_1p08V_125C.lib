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
      when : "!A&Y";
    }
    leakage_power () {
      value : 1210.17;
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
            "0.05331, 0.15103, 0.21845, 0.32982, 0.5162, 0.82675, 1.34429", \
            "0.088462, 0.19486, 0.2636, 0.37535, 0.56192, 0.87261, 1.39024", \
            "0.11494, 0.23395, 0.30544, 0.41991, 0.60734, 0.91815, 1.43589", \
            "0.15414, 0.30292, 0.38139, 0.50203, 0.69566, 1.00959, 1.52745", \
            "0.20712, 0.41328, 0.51056, 0.64827, 0.85598, 1.18284, 1.7102", \
            "0.27354, 0.57258, 0.70721, 0.88649, 1.13384, 1.4929, 2.0471", \
            "0.3518, 0.7852, 0.9817, 1.2368, 1.5713, 2.0182, 2.6461" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047761, 0.18558, 0.28194, 0.44129, 0.70812, 1.15284, 1.89401", \
            "0.060189, 0.19145, 0.28545, 0.44279, 0.70829, 1.15283, 1.89407", \
            "0.07688, 0.20285, 0.2949, 0.44935, 0.71188, 1.15355, 1.89401", \
            "0.10867, 0.2327, 0.32033, 0.47052, 0.72727, 1.1626, 1.8967", \
            "0.16254, 0.30135, 0.38532, 0.52693, 0.77384, 1.19828, 1.9189", \
            "0.24766, 0.43079, 0.52261, 0.66259, 0.8958, 1.2995, 1.9997", \
            "0.3804, 0.6469, 0.7663, 0.9303, 1.1725, 1.5584, 2.219" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050046, 0.133005, 0.190269, 0.28488, 0.443228, 0.707092, 1.14684", \
            "0.087291, 0.185149, 0.244486, 0.339614, 0.498039, 0.761959, 1.20174", \
            "0.113446, 0.227488, 0.292486, 0.392569, 0.552622, 0.816525, 1.25629", \
            "0.152827, 0.297899, 0.372661, 0.484398, 0.656431, 0.926071, 1.36605", \
            "0.208434, 0.407354, 0.502344, 0.635524, 0.830724, 1.12645, 1.58376", \
            "0.28289, 0.56745, 0.69781, 0.87265, 1.11412, 1.4557, 1.96555", \
            "0.37978, 0.79011, 0.97736, 1.22284, 1.54814, 1.98453, 2.58937" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038417, 0.147732, 0.224531, 0.351545, 0.564219, 0.918674, 1.50945", \
            "0.054919, 0.159104, 0.231581, 0.354491, 0.564704, 0.918687, 1.50944", \
            "0.07155, 0.177458, 0.24899, 0.367808, 0.571735, 0.920272, 1.50945", \
            "0.101654, 0.213381, 0.286056, 0.404677, 0.602304, 0.938367, 1.515", \
            "0.152805, 0.283475, 0.35852, 0.47889, 0.67819, 1.0062, 1.56047", \
            "0.23498, 0.40696, 0.49333, 0.62241, 0.82495, 1.15806, 1.70605", \
            "0.36519, 0.61295, 0.72547, 0.88068, 1.10697, 1.45133, 2.00784" \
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
      fall_capacitance : 0.00436974;
      fall_capacitance_range (0.00341283, 0.00469104);
    }
  }
}
