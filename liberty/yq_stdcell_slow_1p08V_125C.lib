/* yq_stdcell_slow_1p08V_125C: yq cells at mos_ss, 1.08 V, 125 C; written by 'yaqa char liberty' */

library (yq_stdcell_slow_1p08V_125C) {
  comment : "yaqa char: ngspice on each cell's extracted netlist with parasitics";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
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
            "0.050882, 0.14857, 0.21599, 0.32735, 0.51372, 0.82427, 1.34181", \
            "0.085064, 0.1833, 0.25094, 0.36253, 0.54908, 0.85975, 1.37737", \
            "0.114776, 0.21827, 0.28599, 0.39762, 0.58423, 0.89499, 1.41267", \
            "0.15658, 0.28918, 0.35684, 0.4685, 0.65514, 0.96598, 1.4837", \
            "0.2117, 0.41221, 0.49743, 0.61124, 0.79782, 1.10863, 1.6264", \
            "0.27977, 0.58201, 0.71217, 0.87639, 1.08378, 1.39444, 1.912", \
            "0.35913, 0.8031, 1.00136, 1.25317, 1.5696, 1.9611, 2.4845" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047238, 0.18558, 0.28193, 0.44129, 0.70812, 1.15284, 1.89398", \
            "0.052528, 0.1856, 0.28195, 0.4413, 0.70813, 1.15283, 1.89401", \
            "0.071218, 0.18618, 0.28195, 0.44132, 0.70815, 1.15285, 1.89401", \
            "0.10763, 0.20494, 0.28822, 0.44132, 0.70816, 1.15285, 1.89405", \
            "0.16591, 0.27818, 0.34099, 0.46756, 0.71146, 1.15287, 1.8941", \
            "0.25572, 0.42635, 0.49876, 0.59748, 0.79052, 1.17467, 1.894", \
            "0.39474, 0.66, 0.7702, 0.90877, 1.0877, 1.3792, 1.9797" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045647, 0.12859, 0.185859, 0.280474, 0.438824, 0.702691, 1.14244", \
            "0.08082, 0.1644, 0.221848, 0.316641, 0.475129, 0.739088, 1.17889", \
            "0.110086, 0.200369, 0.257886, 0.352688, 0.511215, 0.77524, 1.21508", \
            "0.152783, 0.273399, 0.330753, 0.425519, 0.584008, 0.84806, 1.28795", \
            "0.211809, 0.39502, 0.47262, 0.57246, 0.7306, 0.99446, 1.43427", \
            "0.28987, 0.56789, 0.68677, 0.83648, 1.02479, 1.28825, 1.72736", \
            "0.39061, 0.80381, 0.9859, 1.21631, 1.50514, 1.86163, 2.31643" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037464, 0.147733, 0.224531, 0.351545, 0.564219, 0.918678, 1.50944", \
            "0.043376, 0.147745, 0.224547, 0.351562, 0.56423, 0.918681, 1.50945", \
            "0.061861, 0.149141, 0.224556, 0.351574, 0.564252, 0.918695, 1.50945", \
            "0.096006, 0.170141, 0.233348, 0.352084, 0.564267, 0.918723, 1.50947", \
            "0.151968, 0.244863, 0.290108, 0.38395, 0.57113, 0.91872, 1.50947", \
            "0.24045, 0.3847, 0.44425, 0.5214, 0.65992, 0.95082, 1.50973", \
            "0.37978, 0.60979, 0.7023, 0.81717, 0.96297, 1.1727, 1.61941" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00358979;
      rise_capacitance : 0.00358979;
      rise_capacitance_range (0.0033794, 0.00469016);
      fall_capacitance : 0.00352514;
      fall_capacitance_range (0.00333364, 0.00468957);
    }
  }
}
