/* yq_stdcell_typ_1p20V_25C: yq cells at mos_tt, 1.20 V, 25 C; written by 'yaqa char liberty' */

library (yq_stdcell_typ_1p20V_25C) {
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
            "0.034686, 0.09731, 0.14039, 0.2115, 0.33046, 0.52865, 0.85893", \
            "0.065327, 0.13047, 0.17369, 0.24497, 0.36409, 0.5624, 0.89277", \
            "0.085536, 0.16399, 0.2072, 0.27844, 0.39759, 0.59596, 0.92637", \
            "0.1126, 0.22566, 0.2749, 0.34617, 0.46525, 0.66362, 0.99406", \
            "0.14667, 0.31195, 0.38488, 0.47813, 0.60141, 0.7997, 1.1301", \
            "0.18731, 0.42403, 0.5322, 0.67143, 0.84891, 1.07206, 1.4025", \
            "0.23203, 0.56308, 0.71946, 0.92487, 1.1903, 1.5242, 1.9403" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030137, 0.11965, 0.18198, 0.28509, 0.45773, 0.74546, 1.225", \
            "0.042788, 0.11974, 0.182, 0.2851, 0.45773, 0.74547, 1.22501", \
            "0.061336, 0.12756, 0.18382, 0.28513, 0.45777, 0.74549, 1.22502", \
            "0.09046, 0.16096, 0.20631, 0.29388, 0.45797, 0.74548, 1.22504", \
            "0.13504, 0.23729, 0.28245, 0.35095, 0.48785, 0.74989, 1.225", \
            "0.20386, 0.3562, 0.42235, 0.50732, 0.62153, 0.83308, 1.2491", \
            "0.31397, 0.53592, 0.63583, 0.7632, 0.9248, 1.1314, 1.458" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030347, 0.080151, 0.114423, 0.171009, 0.265691, 0.423445, 0.686339", \
            "0.061558, 0.11515, 0.149524, 0.206242, 0.301033, 0.458868, 0.721814", \
            "0.082334, 0.150403, 0.184754, 0.241418, 0.336203, 0.49407, 0.75704", \
            "0.111546, 0.211775, 0.254838, 0.312564, 0.407211, 0.565033, 0.82799", \
            "0.150807, 0.299591, 0.364085, 0.44598, 0.55032, 0.70781, 0.97057", \
            "0.2022, 0.41952, 0.51655, 0.64028, 0.79673, 0.99193, 1.25642", \
            "0.26835, 0.57855, 0.72162, 0.90718, 1.14424, 1.43967, 1.80498" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223, 0.088767, 0.135066, 0.211641, 0.339859, 0.553558, 0.909725", \
            "0.03539, 0.089362, 0.135099, 0.21167, 0.339878, 0.553569, 0.90973", \
            "0.05215, 0.098784, 0.138497, 0.211714, 0.339921, 0.553592, 0.909745", \
            "0.079617, 0.134073, 0.163783, 0.224384, 0.341556, 0.553622, 0.909764", \
            "0.123008, 0.2045, 0.239328, 0.28643, 0.378704, 0.56353, 0.90976", \
            "0.19145, 0.31665, 0.36899, 0.43517, 0.52086, 0.65939, 0.94841", \
            "0.30216, 0.49158, 0.57288, 0.6746, 0.80149, 0.96063, 1.17974" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00389491;
      rise_capacitance : 0.00389491;
      rise_capacitance_range (0.00358058, 0.00488226);
      fall_capacitance : 0.00379759;
      fall_capacitance_range (0.00353037, 0.00488185);
    }
  }
}
