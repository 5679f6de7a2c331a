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
      when : "!A";
    }
    leakage_power () {
      value : 93.1464;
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
            "0.036761, 0.099709, 0.142792, 0.213906, 0.332871, 0.531068, 0.861347", \
            "0.065424, 0.139331, 0.184538, 0.25714, 0.376531, 0.574888, 0.90527", \
            "0.084291, 0.172693, 0.221169, 0.296802, 0.41906, 0.618364, 0.94886", \
            "0.110249, 0.227367, 0.284744, 0.368191, 0.49709, 0.702671, 1.03631", \
            "0.143457, 0.307502, 0.383643, 0.487305, 0.634461, 0.854907, 1.20175", \
            "0.183417, 0.41488, 0.522417, 0.664392, 0.85478, 1.11623, 1.49593", \
            "0.22783, 0.55024, 0.70321, 0.90572, 1.17237, 1.52135, 1.9895" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031249, 0.11971, 0.181985, 0.285087, 0.457725, 0.745456, 1.22501", \
            "0.046228, 0.128619, 0.18851, 0.288933, 0.459337, 0.745663, 1.22501", \
            "0.061971, 0.142813, 0.200518, 0.298773, 0.466061, 0.749245, 1.22573", \
            "0.088768, 0.176152, 0.23128, 0.325048, 0.487521, 0.764578, 1.23454", \
            "0.130993, 0.241146, 0.299169, 0.390317, 0.544612, 0.811366, 1.26989", \
            "0.196661, 0.350081, 0.422184, 0.524067, 0.67884, 0.93301, 1.37103", \
            "0.30172, 0.52008, 0.62097, 0.75482, 0.93823, 1.20499, 1.62734" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034246, 0.0846245, 0.118886, 0.175467, 0.270144, 0.427895, 0.690787", \
            "0.0635882, 0.130979, 0.169552, 0.228793, 0.324192, 0.481988, 0.744908", \
            "0.0826373, 0.165589, 0.209261, 0.27491, 0.375954, 0.535771, 0.798691", \
            "0.110045, 0.220189, 0.274022, 0.350545, 0.464339, 0.637211, 0.906357", \
            "0.147351, 0.300881, 0.372599, 0.470138, 0.607155, 0.804738, 1.10221", \
            "0.196578, 0.413553, 0.514266, 0.647776, 0.827269, 1.07241, 1.41847", \
            "0.260301, 0.564781, 0.707939, 0.897325, 1.1474, 1.4761, 1.91643" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243901, 0.0889267, 0.135068, 0.21164, 0.339859, 0.553558, 0.909726", \
            "0.0408848, 0.105179, 0.148171, 0.219931, 0.343309, 0.554187, 0.909727", \
            "0.0555069, 0.123096, 0.167192, 0.238358, 0.357703, 0.561729, 0.911512", \
            "0.0804421, 0.157529, 0.202964, 0.276217, 0.396132, 0.593781, 0.930504", \
            "0.120607, 0.218672, 0.26971, 0.347108, 0.470439, 0.671989, 1.00073", \
            "0.184349, 0.320404, 0.384741, 0.475254, 0.60987, 0.817741, 1.15571", \
            "0.287453, 0.482395, 0.571481, 0.690403, 0.854124, 1.08852, 1.44369" \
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
      fall_capacitance : 0.00481989;
      fall_capacitance_range (0.00357335, 0.00488299);
    }
  }
  cell (yq_nand2_1) {
    area : 36.288;
    cell_footprint : "yq_nand2";
    cell_leakage_power : 412.44;
    leakage_power () {
      value : 427.434;
      when : "!A&!B";
    }
    leakage_power () {
      value : 420.912;
      when : "!A&B";
    }
    leakage_power () {
      value : 418.562;
      when : "A&!B";
    }
    leakage_power () {
      value : 382.85;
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
            "0.140787, 0.204753, 0.247967, 0.319166, 0.438184, 0.636411, 0.966706", \
            "0.175497, 0.239484, 0.282749, 0.353956, 0.472981, 0.671212, 1.00151", \
            "0.202485, 0.266505, 0.3098, 0.381147, 0.500243, 0.698478, 1.02878", \
            "0.24345, 0.307535, 0.350842, 0.422221, 0.541484, 0.739725, 1.07005", \
            "0.300112, 0.364364, 0.407674, 0.479048, 0.598304, 0.796568, 1.1269", \
            "0.372684, 0.437437, 0.480736, 0.552095, 0.67138, 0.86966, 1.2", \
            "0.45882, 0.52507, 0.56836, 0.63964, 0.75889, 0.95717, 1.28751" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034372, 0.121193, 0.183314, 0.286339, 0.458952, 0.746669, 1.22622", \
            "0.034482, 0.121215, 0.183333, 0.28636, 0.458964, 0.74668, 1.22623", \
            "0.034655, 0.121244, 0.183342, 0.286372, 0.458985, 0.74669, 1.22623", \
            "0.035093, 0.121318, 0.183384, 0.286401, 0.459024, 0.74671, 1.22625", \
            "0.03614, 0.121498, 0.183469, 0.286427, 0.459031, 0.74673, 1.22625", \
            "0.038558, 0.121999, 0.183697, 0.286529, 0.45906, 0.74674, 1.22625", \
            "0.04379, 0.12333, 0.18434, 0.28682, 0.45918, 0.74675, 1.22625" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.171065, 0.225566, 0.260268, 0.317078, 0.411889, 0.569724, 0.832667", \
            "0.207775, 0.262358, 0.2971, 0.353917, 0.448729, 0.606566, 0.869511", \
            "0.235731, 0.290394, 0.325158, 0.382072, 0.476929, 0.634763, 0.897707", \
            "0.279638, 0.334488, 0.36929, 0.42625, 0.52131, 0.679152, 0.942099", \
            "0.344099, 0.399368, 0.434214, 0.49116, 0.586165, 0.744008, 1.00696", \
            "0.434483, 0.490785, 0.525722, 0.582658, 0.677506, 0.835356, 1.09831", \
            "0.558949, 0.617529, 0.652734, 0.709808, 0.80477, 0.962592, 1.22553" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031387, 0.09373, 0.138938, 0.214829, 0.342773, 0.556407, 0.912558", \
            "0.031547, 0.093806, 0.139006, 0.214866, 0.342793, 0.556418, 0.912565", \
            "0.031726, 0.093874, 0.139029, 0.214914, 0.342823, 0.556445, 0.912572", \
            "0.032153, 0.094038, 0.139129, 0.214956, 0.342889, 0.556476, 0.912607", \
            "0.03318, 0.09443, 0.13936, 0.215036, 0.342897, 0.55646, 0.912601", \
            "0.035561, 0.095459, 0.139965, 0.215339, 0.343004, 0.556499, 0.912596", \
            "0.040472, 0.097966, 0.141563, 0.216208, 0.343366, 0.556601, 0.912622" \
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
            "0.145369, 0.209342, 0.25256, 0.323764, 0.442784, 0.641013, 0.971309", \
            "0.181191, 0.245195, 0.288481, 0.359694, 0.478718, 0.676951, 1.00725", \
            "0.209387, 0.273405, 0.316681, 0.387982, 0.507053, 0.70529, 1.03559", \
            "0.252758, 0.316841, 0.360151, 0.431559, 0.55086, 0.749101, 1.07943", \
            "0.313512, 0.377744, 0.421065, 0.492472, 0.611839, 0.810111, 1.14044", \
            "0.392168, 0.456834, 0.500127, 0.571464, 0.69066, 0.88894, 1.21928", \
            "0.48751, 0.55345, 0.59674, 0.66802, 0.78723, 0.98551, 1.31585" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03442, 0.121201, 0.183318, 0.286341, 0.458953, 0.746668, 1.22622", \
            "0.034512, 0.121226, 0.183348, 0.286352, 0.458963, 0.746682, 1.22623", \
            "0.03467, 0.121246, 0.183352, 0.286393, 0.458983, 0.746689, 1.22624", \
            "0.035069, 0.121318, 0.183378, 0.286402, 0.459031, 0.746714, 1.22625", \
            "0.036022, 0.121487, 0.183455, 0.286421, 0.459026, 0.746718, 1.22625", \
            "0.038212, 0.121932, 0.183669, 0.286515, 0.45906, 0.74674, 1.22626", \
            "0.04282, 0.1231, 0.18425, 0.28677, 0.45915, 0.74673, 1.22625" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.175246, 0.229747, 0.264449, 0.321259, 0.41607, 0.573905, 0.836848", \
            "0.208187, 0.262756, 0.297499, 0.354311, 0.449121, 0.606957, 0.869901", \
            "0.234003, 0.288644, 0.3234, 0.380311, 0.475164, 0.632998, 0.895938", \
            "0.275727, 0.330535, 0.365326, 0.422271, 0.517302, 0.675138, 0.93808", \
            "0.338237, 0.393398, 0.428235, 0.485197, 0.580236, 0.738082, 1.00104", \
            "0.427216, 0.483215, 0.518131, 0.575072, 0.669946, 0.827785, 1.09074", \
            "0.552127, 0.610034, 0.645158, 0.702195, 0.797178, 0.955011, 1.21795" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031386, 0.09373, 0.138937, 0.214829, 0.342773, 0.556406, 0.912557", \
            "0.031505, 0.093787, 0.138997, 0.214863, 0.342792, 0.556418, 0.912565", \
            "0.031661, 0.093849, 0.139022, 0.214911, 0.342834, 0.556449, 0.91258", \
            "0.03202, 0.093988, 0.139107, 0.21493, 0.342884, 0.556484, 0.912585", \
            "0.03287, 0.094333, 0.139297, 0.215011, 0.342915, 0.556484, 0.912599", \
            "0.034865, 0.095162, 0.139812, 0.21528, 0.342972, 0.556478, 0.912606", \
            "0.039211, 0.097245, 0.141138, 0.215981, 0.343324, 0.55658, 0.912625" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0045133;
      rise_capacitance : 0.00451038;
      rise_capacitance_range (0.00371316, 0.004513);
      fall_capacitance : 0.0045133;
      fall_capacitance_range (0.00408028, 0.00451383);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00451135;
      rise_capacitance : 0.00451135;
      rise_capacitance_range (0.0040079, 0.00451371);
      fall_capacitance : 0.00441445;
      fall_capacitance_range (0.0039776, 0.00445195);
    }
  }
  cell (yq_nor2_1) {
    area : 32.6592;
    cell_footprint : "yq_nor2";
    cell_leakage_power : 356.801;
    leakage_power () {
      value : 366.275;
      when : "!A&!B";
    }
    leakage_power () {
      value : 384.076;
      when : "!A&B";
    }
    leakage_power () {
      value : 354.055;
      when : "A&!B";
    }
    leakage_power () {
      value : 322.8;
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
            "0.202093, 0.266575, 0.309907, 0.381221, 0.500349, 0.698683, 1.02908", \
            "0.229225, 0.293761, 0.337148, 0.408489, 0.527642, 0.726013, 1.05645", \
            "0.25216, 0.316714, 0.360118, 0.431598, 0.550801, 0.74918, 1.07963", \
            "0.290081, 0.354689, 0.398077, 0.469512, 0.588799, 0.787166, 1.11764", \
            "0.346768, 0.411502, 0.45486, 0.526209, 0.645327, 0.843673, 1.17412", \
            "0.426411, 0.49155, 0.534883, 0.606207, 0.72531, 0.9236, 1.25396", \
            "0.53399, 0.60042, 0.64374, 0.71504, 0.83425, 1.03251, 1.36283" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035912, 0.121545, 0.183498, 0.286421, 0.458977, 0.74668, 1.22622", \
            "0.035982, 0.12157, 0.183519, 0.286436, 0.458987, 0.746683, 1.22622", \
            "0.036117, 0.121598, 0.183531, 0.286457, 0.459011, 0.746702, 1.22623", \
            "0.036531, 0.121677, 0.183586, 0.2865, 0.459069, 0.746727, 1.22624", \
            "0.037482, 0.121881, 0.183689, 0.28653, 0.459089, 0.746719, 1.22624", \
            "0.039561, 0.122349, 0.183909, 0.286667, 0.45912, 0.74673, 1.22624", \
            "0.04419, 0.12357, 0.18449, 0.28696, 0.45929, 0.7468, 1.22626" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.140581, 0.194704, 0.22935, 0.286134, 0.380933, 0.53876, 0.801698", \
            "0.180485, 0.234674, 0.269363, 0.326151, 0.420952, 0.578783, 0.841724", \
            "0.209117, 0.263371, 0.298089, 0.355012, 0.449862, 0.607694, 0.870635", \
            "0.253171, 0.307548, 0.342272, 0.399134, 0.493988, 0.651825, 0.91477", \
            "0.31683, 0.371527, 0.406305, 0.463238, 0.558238, 0.716087, 0.979036", \
            "0.403599, 0.459151, 0.49399, 0.550921, 0.645867, 0.803732, 1.06669", \
            "0.516832, 0.574404, 0.609455, 0.666428, 0.761371, 0.919222, 1.18218" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030677, 0.09344, 0.138772, 0.214759, 0.342758, 0.556406, 0.912558", \
            "0.030789, 0.093494, 0.138817, 0.21479, 0.342778, 0.556419, 0.912563", \
            "0.030912, 0.093529, 0.138835, 0.21482, 0.34281, 0.556437, 0.912575", \
            "0.031228, 0.093624, 0.138885, 0.214832, 0.342829, 0.556457, 0.9126", \
            "0.032043, 0.093896, 0.139022, 0.214881, 0.342852, 0.55647, 0.912587", \
            "0.034103, 0.094695, 0.139467, 0.215081, 0.342915, 0.556491, 0.912594", \
            "0.038428, 0.096824, 0.140776, 0.215719, 0.343139, 0.556528, 0.912598" \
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
            "0.196467, 0.260826, 0.3041, 0.375344, 0.494389, 0.692634, 1.02294", \
            "0.227081, 0.291466, 0.334778, 0.406022, 0.525069, 0.723315, 1.05362", \
            "0.254327, 0.31874, 0.362069, 0.433448, 0.552542, 0.750791, 1.08109", \
            "0.298491, 0.36299, 0.406323, 0.477698, 0.596923, 0.79517, 1.1255", \
            "0.362547, 0.427259, 0.470599, 0.54197, 0.661221, 0.859496, 1.18983", \
            "0.449769, 0.515079, 0.55841, 0.629798, 0.74911, 0.94737, 1.27771", \
            "0.56606, 0.63303, 0.67634, 0.74763, 0.86679, 1.06506, 1.39538" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035914, 0.121544, 0.183498, 0.286421, 0.458977, 0.746679, 1.22622", \
            "0.036012, 0.121577, 0.183528, 0.286444, 0.45899, 0.746681, 1.22623", \
            "0.036171, 0.121609, 0.183547, 0.286476, 0.459022, 0.746703, 1.22623", \
            "0.036656, 0.121711, 0.183591, 0.286496, 0.459067, 0.746728, 1.22624", \
            "0.037788, 0.121931, 0.183704, 0.286565, 0.459071, 0.746746, 1.22625", \
            "0.040349, 0.122502, 0.183982, 0.286679, 0.45915, 0.74675, 1.22626", \
            "0.04567, 0.12398, 0.1847, 0.28704, 0.45929, 0.74679, 1.22627" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135885, 0.189985, 0.224626, 0.281406, 0.376202, 0.534029, 0.796966", \
            "0.173913, 0.228081, 0.262759, 0.31954, 0.414342, 0.572171, 0.83511", \
            "0.200794, 0.255036, 0.289748, 0.34665, 0.441495, 0.599323, 0.862265", \
            "0.241758, 0.296147, 0.330877, 0.387762, 0.482692, 0.64053, 0.903477", \
            "0.300286, 0.355032, 0.389795, 0.446675, 0.541554, 0.699405, 0.962354", \
            "0.378877, 0.434616, 0.469476, 0.526426, 0.62142, 0.779273, 1.04223", \
            "0.478115, 0.53617, 0.571298, 0.628305, 0.723272, 0.881111, 1.14407" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030634, 0.093422, 0.138761, 0.214753, 0.342755, 0.556405, 0.912549", \
            "0.03075, 0.093477, 0.138813, 0.21478, 0.342773, 0.556413, 0.912556", \
            "0.030898, 0.093518, 0.138826, 0.214808, 0.342797, 0.556436, 0.912574", \
            "0.031239, 0.093631, 0.138887, 0.214816, 0.342846, 0.556462, 0.912605", \
            "0.032165, 0.093934, 0.139036, 0.214893, 0.342877, 0.556482, 0.912599", \
            "0.03445, 0.094868, 0.139557, 0.21511, 0.342897, 0.556479, 0.912601", \
            "0.039436, 0.097388, 0.14114, 0.215917, 0.343212, 0.556561, 0.912617" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00468683;
      rise_capacitance : 0.00466564;
      rise_capacitance_range (0.00434564, 0.00471548);
      fall_capacitance : 0.00468683;
      fall_capacitance_range (0.00399434, 0.00472949);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0049668;
      rise_capacitance : 0.0049668;
      rise_capacitance_range (0.0047138, 0.00496906);
      fall_capacitance : 0.00494643;
      fall_capacitance_range (0.00381828, 0.00496932);
    }
  }
}
