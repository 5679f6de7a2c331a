/* yq_stdcell_typ_1p20V_25C: yq cells at mos_tt, 1.20 V, 25 C; written by 'yaqa char liberty' */

library (yq_stdcell_typ_1p20V_25C) {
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
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00513669, 0.00540734, 0.00544837, 0.00547829, 0.00549917, 0.00551253, 0.00552115", \
            "0.00485651, 0.00512739, 0.00521948, 0.00530692, 0.00537921, 0.00543209, 0.00546897", \
            "0.00491636, 0.00504307, 0.00512196, 0.00521045, 0.00529769, 0.00537133, 0.00542611", \
            "0.0052229, 0.00509357, 0.0051104, 0.00515623, 0.00522438, 0.00530132, 0.00537034", \
            "0.00608256, 0.00552992, 0.00541381, 0.0053324, 0.00529678, 0.00530977, 0.00535015", \
            "0.00815736, 0.00690059, 0.00653896, 0.0061945, 0.00589943, 0.00568621, 0.00556066", \
            "0.0128256, 0.0104326, 0.00963709, 0.00880072, 0.00797422, 0.00723158, 0.00662888" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00567828, 0.00591398, 0.00594452, 0.00596605, 0.00598058, 0.00599009, 0.00599617", \
            "0.00531641, 0.00566951, 0.00575896, 0.00583481, 0.0058928, 0.00593266, 0.00595909", \
            "0.00532507, 0.00556257, 0.00565976, 0.00575014, 0.00582756, 0.00588667, 0.00592817", \
            "0.00557466, 0.00555208, 0.00560729, 0.00568238, 0.00576264, 0.00583343, 0.00588907", \
            "0.00636556, 0.00589181, 0.0058207, 0.00579066, 0.00579965, 0.00583754, 0.0058802", \
            "0.0083475, 0.00711962, 0.00679707, 0.00651026, 0.00628652, 0.00614137, 0.00606349", \
            "0.0128659, 0.0104362, 0.0096541, 0.0088621, 0.00811587, 0.00747842, 0.00698581" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00378391;
      rise_capacitance : 0.00383478;
      rise_capacitance_range (0.00362844, 0.00577147);
      fall_capacitance : 0.00373304;
      fall_capacitance_range (0.00356078, 0.00576539);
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
      value : 382.852;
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
            "0.14105, 0.205017, 0.24823, 0.31943, 0.438448, 0.636675, 0.96697", \
            "0.175762, 0.239751, 0.283016, 0.354221, 0.473248, 0.671479, 1.00178", \
            "0.202774, 0.266793, 0.310088, 0.381435, 0.50053, 0.698766, 1.02906", \
            "0.243783, 0.30787, 0.351177, 0.422557, 0.541826, 0.740068, 1.0704", \
            "0.300511, 0.364764, 0.408077, 0.479454, 0.598714, 0.79698, 1.12731", \
            "0.37317, 0.437924, 0.481225, 0.552584, 0.67186, 0.87015, 1.20048", \
            "0.45943, 0.52567, 0.56896, 0.64024, 0.75949, 0.95776, 1.28811" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034374, 0.121193, 0.183314, 0.286338, 0.458952, 0.746676, 1.22622", \
            "0.03448, 0.121218, 0.18333, 0.28636, 0.458964, 0.746674, 1.22622", \
            "0.034655, 0.121246, 0.183342, 0.286375, 0.458988, 0.746693, 1.22624", \
            "0.035098, 0.121316, 0.183382, 0.286404, 0.45902, 0.746707, 1.22625", \
            "0.036139, 0.121504, 0.18347, 0.286424, 0.459027, 0.746729, 1.22626", \
            "0.038529, 0.121993, 0.1837, 0.28653, 0.45906, 0.74673, 1.22625", \
            "0.04383, 0.12331, 0.18435, 0.28683, 0.45917, 0.74675, 1.22625" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.171451, 0.225954, 0.260656, 0.317466, 0.412277, 0.570112, 0.833055", \
            "0.208144, 0.262728, 0.297472, 0.354287, 0.449099, 0.606937, 0.869882", \
            "0.23611, 0.290775, 0.32554, 0.382455, 0.477313, 0.635146, 0.898091", \
            "0.280049, 0.334902, 0.369704, 0.426663, 0.521727, 0.679568, 0.942515", \
            "0.344566, 0.399836, 0.434683, 0.491631, 0.58663, 0.744475, 1.00743", \
            "0.43503, 0.491331, 0.526269, 0.583205, 0.678054, 0.835901, 1.09886", \
            "0.55961, 0.618177, 0.653378, 0.710455, 0.805418, 0.963241, 1.22618" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03139, 0.093733, 0.138939, 0.214828, 0.342773, 0.556407, 0.91255", \
            "0.031549, 0.093804, 0.139007, 0.214867, 0.342794, 0.556419, 0.912565", \
            "0.031733, 0.093874, 0.139027, 0.214912, 0.342818, 0.556443, 0.912568", \
            "0.032163, 0.094037, 0.13913, 0.214956, 0.342886, 0.556473, 0.912601", \
            "0.033177, 0.094434, 0.139361, 0.215042, 0.342904, 0.556463, 0.912605", \
            "0.035592, 0.095462, 0.139964, 0.21534, 0.343001, 0.556492, 0.91259", \
            "0.040436, 0.09796, 0.141563, 0.21621, 0.343378, 0.556594, 0.912625" \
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
            "0.145503, 0.209477, 0.252695, 0.323898, 0.442919, 0.641148, 0.971444", \
            "0.181336, 0.24534, 0.288626, 0.35984, 0.478863, 0.677096, 1.00739", \
            "0.209551, 0.273568, 0.316844, 0.388143, 0.507214, 0.70545, 1.03575", \
            "0.252959, 0.317043, 0.360352, 0.43176, 0.551061, 0.749302, 1.07963", \
            "0.313773, 0.378007, 0.421327, 0.492734, 0.612101, 0.810372, 1.14071", \
            "0.392514, 0.457183, 0.500477, 0.571813, 0.69101, 0.88929, 1.21963", \
            "0.48796, 0.5539, 0.59719, 0.66848, 0.78768, 0.98596, 1.31631" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034421, 0.121202, 0.183318, 0.286341, 0.458954, 0.746673, 1.22622", \
            "0.034515, 0.121227, 0.183348, 0.286353, 0.458963, 0.746677, 1.22622", \
            "0.03467, 0.121247, 0.18335, 0.286393, 0.458985, 0.746699, 1.22624", \
            "0.035068, 0.121317, 0.183381, 0.286402, 0.45903, 0.746713, 1.22625", \
            "0.036023, 0.121486, 0.183453, 0.28642, 0.459029, 0.746717, 1.22625", \
            "0.038186, 0.121928, 0.18367, 0.286517, 0.45907, 0.74673, 1.22626", \
            "0.04282, 0.12309, 0.18425, 0.28676, 0.45915, 0.74674, 1.22625" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.175431, 0.229934, 0.264636, 0.321446, 0.416257, 0.574092, 0.837035", \
            "0.208378, 0.262949, 0.297693, 0.354504, 0.449313, 0.60715, 0.870094", \
            "0.234206, 0.288848, 0.323605, 0.380517, 0.47537, 0.633204, 0.896144", \
            "0.275959, 0.330768, 0.36556, 0.422506, 0.517538, 0.675374, 0.938316", \
            "0.338522, 0.393685, 0.428522, 0.485485, 0.580523, 0.738368, 1.00132", \
            "0.427583, 0.483585, 0.5185, 0.575442, 0.670315, 0.828153, 1.09111", \
            "0.552611, 0.610511, 0.645635, 0.702675, 0.797656, 0.95549, 1.21843" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03139, 0.093733, 0.138938, 0.214828, 0.342773, 0.556406, 0.91255", \
            "0.03151, 0.09379, 0.138996, 0.214863, 0.342793, 0.556418, 0.912562", \
            "0.031665, 0.093847, 0.139023, 0.214911, 0.342833, 0.556449, 0.912574", \
            "0.032026, 0.09399, 0.139108, 0.214927, 0.342887, 0.556484, 0.912589", \
            "0.032871, 0.094333, 0.139301, 0.215015, 0.342915, 0.556489, 0.912594", \
            "0.034864, 0.09517, 0.139811, 0.215283, 0.342966, 0.556481, 0.912608", \
            "0.039189, 0.097256, 0.141136, 0.215982, 0.343328, 0.556592, 0.912626" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228723, 0.02321, 0.0232733, 0.0233185, 0.0233482, 0.0233664, 0.0233776", \
            "0.0223462, 0.0226784, 0.0227438, 0.0227924, 0.022825, 0.022846, 0.0228584", \
            "0.0222416, 0.022571, 0.0226475, 0.0227211, 0.0227679, 0.0227911, 0.0228061", \
            "0.0223688, 0.0226893, 0.0227686, 0.0228419, 0.0228988, 0.0229267, 0.0229449", \
            "0.0230473, 0.0233501, 0.0234346, 0.0235124, 0.0235753, 0.0236115, 0.0236354", \
            "0.0249364, 0.0252072, 0.0252944, 0.0253816, 0.0254688, 0.0255163, 0.0255486", \
            "0.0294034, 0.029627, 0.0297132, 0.0297994, 0.0298936, 0.0299521, 0.0299941" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220585, 0.0224144, 0.0224785, 0.0225255, 0.0225578, 0.0225792, 0.0225928", \
            "0.0216035, 0.0219577, 0.022024, 0.0220739, 0.0221088, 0.0221317, 0.022147", \
            "0.0215239, 0.0218783, 0.02195, 0.0220102, 0.0220486, 0.022074, 0.0220904", \
            "0.0216587, 0.0220103, 0.0220904, 0.0221626, 0.0222386, 0.0222654, 0.022284", \
            "0.0223037, 0.0226474, 0.0227326, 0.0228044, 0.0228656, 0.022901, 0.0229232", \
            "0.0240871, 0.0244088, 0.0244986, 0.024569, 0.0246097, 0.0246527, 0.0246815", \
            "0.0283673, 0.028624, 0.0287197, 0.0288051, 0.0288776, 0.0289299, 0.0289655" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023121, 0.0234739, 0.0235459, 0.0236013, 0.0236423, 0.0236737, 0.023698", \
            "0.0227288, 0.0230747, 0.0231523, 0.0232106, 0.0232537, 0.0232863, 0.0233118", \
            "0.0226535, 0.0229928, 0.0230701, 0.0231295, 0.0231827, 0.0232176, 0.0232449", \
            "0.0227939, 0.023124, 0.0232103, 0.0232988, 0.023378, 0.0234169, 0.023447", \
            "0.0234744, 0.0237857, 0.0238759, 0.0239696, 0.0240697, 0.0241158, 0.0241498", \
            "0.0253454, 0.0256271, 0.0257164, 0.0258046, 0.0258842, 0.0259376, 0.0259786", \
            "0.0296968, 0.0299305, 0.0300173, 0.0301048, 0.0301917, 0.0302546, 0.0303031" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233236, 0.0236797, 0.0237438, 0.0237909, 0.0238232, 0.0238439, 0.0238581", \
            "0.0229272, 0.0232818, 0.0233473, 0.0233958, 0.0234302, 0.0234527, 0.0234673", \
            "0.0227897, 0.0231452, 0.0232147, 0.0232724, 0.0233092, 0.0233329, 0.0233489", \
            "0.0227507, 0.023105, 0.0231822, 0.023249, 0.0233164, 0.0233416, 0.0233589", \
            "0.0230667, 0.0234156, 0.0234983, 0.0235703, 0.0236396, 0.0236728, 0.0236928", \
            "0.0244053, 0.0247367, 0.024824, 0.024892, 0.0249314, 0.0249714, 0.0249974", \
            "0.0281311, 0.0284121, 0.0285073, 0.0285907, 0.0286629, 0.0287117, 0.0287454" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00376503;
      rise_capacitance : 0.00369504;
      rise_capacitance_range (0.00326504, 0.00553371);
      fall_capacitance : 0.00383501;
      fall_capacitance_range (0.00335261, 0.00553406);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0040959;
      rise_capacitance : 0.00430054;
      rise_capacitance_range (0.00370218, 0.00562751);
      fall_capacitance : 0.00389125;
      fall_capacitance_range (0.00349354, 0.00542333);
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
            "0.202587, 0.267069, 0.3104, 0.381714, 0.50084, 0.699174, 1.02957", \
            "0.229594, 0.294129, 0.337515, 0.408852, 0.528003, 0.72637, 1.0568", \
            "0.252503, 0.317054, 0.360455, 0.431931, 0.551128, 0.749505, 1.07995", \
            "0.290417, 0.355022, 0.39841, 0.469844, 0.589128, 0.787489, 1.11796", \
            "0.347151, 0.411883, 0.455241, 0.526587, 0.645704, 0.844045, 1.17448", \
            "0.426953, 0.492095, 0.535426, 0.606751, 0.72586, 0.92415, 1.2545", \
            "0.53475, 0.60117, 0.64448, 0.71579, 0.835, 1.03325, 1.36358" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035922, 0.121545, 0.183498, 0.286421, 0.458976, 0.746679, 1.22622", \
            "0.035987, 0.121571, 0.183515, 0.286439, 0.458989, 0.746686, 1.22622", \
            "0.036118, 0.1216, 0.18353, 0.286458, 0.459014, 0.746697, 1.22623", \
            "0.036535, 0.121684, 0.183584, 0.2865, 0.45907, 0.746723, 1.22624", \
            "0.037481, 0.121886, 0.183689, 0.286537, 0.459089, 0.746719, 1.22625", \
            "0.039555, 0.122345, 0.18391, 0.286663, 0.45912, 0.74672, 1.22624", \
            "0.04423, 0.12356, 0.1845, 0.28697, 0.45929, 0.74681, 1.22627" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14077, 0.194894, 0.22954, 0.286323, 0.381122, 0.53895, 0.801888", \
            "0.180682, 0.234872, 0.269561, 0.326351, 0.421151, 0.578983, 0.841923", \
            "0.209323, 0.263577, 0.298296, 0.355219, 0.450068, 0.607901, 0.870842", \
            "0.253391, 0.30777, 0.342494, 0.399355, 0.494211, 0.652047, 0.914992", \
            "0.317072, 0.371771, 0.406551, 0.463483, 0.558486, 0.716335, 0.979284", \
            "0.403873, 0.45943, 0.49427, 0.551201, 0.646147, 0.804011, 1.06697", \
            "0.517154, 0.574739, 0.609791, 0.666764, 0.761707, 0.919558, 1.18251" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03068, 0.09344, 0.138772, 0.214759, 0.342758, 0.556406, 0.912558", \
            "0.03079, 0.093494, 0.138819, 0.21479, 0.342777, 0.556419, 0.912564", \
            "0.030915, 0.093531, 0.138837, 0.214819, 0.342811, 0.556439, 0.912578", \
            "0.031234, 0.093628, 0.138886, 0.214834, 0.342827, 0.556459, 0.912599", \
            "0.032041, 0.0939, 0.139024, 0.214877, 0.342854, 0.556472, 0.912589", \
            "0.034103, 0.094702, 0.139472, 0.215082, 0.342915, 0.556492, 0.912595", \
            "0.038457, 0.096842, 0.140791, 0.21572, 0.343138, 0.556531, 0.912591" \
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
            "0.196723, 0.261083, 0.304357, 0.375602, 0.494647, 0.692892, 1.0232", \
            "0.22733, 0.291717, 0.335029, 0.406272, 0.525321, 0.723566, 1.05387", \
            "0.254581, 0.318996, 0.362324, 0.4337, 0.552795, 0.751044, 1.08135", \
            "0.29877, 0.363272, 0.406605, 0.477979, 0.597205, 0.79545, 1.12578", \
            "0.362877, 0.427591, 0.470932, 0.542305, 0.66156, 0.859833, 1.19017", \
            "0.45017, 0.51548, 0.558813, 0.630203, 0.74951, 0.94778, 1.27811", \
            "0.56655, 0.63353, 0.67684, 0.74813, 0.86728, 1.06555, 1.39587" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035922, 0.121544, 0.183498, 0.286421, 0.458976, 0.746671, 1.22622", \
            "0.036013, 0.121578, 0.183531, 0.286445, 0.458989, 0.74668, 1.22623", \
            "0.036177, 0.121611, 0.183548, 0.286478, 0.459023, 0.7467, 1.22623", \
            "0.036665, 0.121711, 0.183589, 0.286493, 0.459069, 0.746737, 1.22624", \
            "0.037794, 0.121933, 0.183703, 0.286567, 0.459075, 0.746748, 1.22625", \
            "0.040365, 0.122506, 0.183986, 0.286683, 0.45915, 0.74676, 1.22626", \
            "0.04569, 0.12398, 0.18471, 0.28704, 0.4593, 0.74678, 1.22626" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135934, 0.190035, 0.224676, 0.281456, 0.376252, 0.534078, 0.797016", \
            "0.173976, 0.228144, 0.262822, 0.319603, 0.414405, 0.572234, 0.835173", \
            "0.200871, 0.255113, 0.289825, 0.346728, 0.441573, 0.599402, 0.862343", \
            "0.241861, 0.29625, 0.33098, 0.387865, 0.482793, 0.640632, 0.903579", \
            "0.300435, 0.355181, 0.389945, 0.446825, 0.541705, 0.699555, 0.962504", \
            "0.379099, 0.434837, 0.469698, 0.526648, 0.62164, 0.779494, 1.04246", \
            "0.478433, 0.536492, 0.571619, 0.628626, 0.723595, 0.881432, 1.14439" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030634, 0.093423, 0.138761, 0.214753, 0.342755, 0.556405, 0.912549", \
            "0.030749, 0.093477, 0.138814, 0.21478, 0.342773, 0.556413, 0.912563", \
            "0.030898, 0.093518, 0.138826, 0.214809, 0.342798, 0.556436, 0.912566", \
            "0.03124, 0.093632, 0.138888, 0.214815, 0.342845, 0.55646, 0.912603", \
            "0.032167, 0.093936, 0.139038, 0.214894, 0.342877, 0.556482, 0.912599", \
            "0.034459, 0.094869, 0.13956, 0.215108, 0.342902, 0.556477, 0.91261", \
            "0.039406, 0.097384, 0.141134, 0.215912, 0.343208, 0.55656, 0.912616" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0234004, 0.023739, 0.0238227, 0.023891, 0.0239414, 0.023978, 0.0240041", \
            "0.0230542, 0.0233888, 0.0234743, 0.0235426, 0.0235936, 0.0236306, 0.0236576", \
            "0.0229487, 0.0232781, 0.0233654, 0.0234502, 0.0235106, 0.023548, 0.0235753", \
            "0.0229325, 0.0232499, 0.0233361, 0.0234117, 0.0234707, 0.0235091, 0.023537", \
            "0.0232867, 0.0235824, 0.0236642, 0.0237257, 0.0237453, 0.0237848, 0.0238111", \
            "0.0247088, 0.0249753, 0.0250589, 0.0251284, 0.0251615, 0.0252047, 0.0252316", \
            "0.0285021, 0.0287176, 0.028802, 0.0288853, 0.0289627, 0.0290162, 0.0290518" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023383, 0.0237485, 0.0238126, 0.0238633, 0.0239045, 0.0239382, 0.0239684", \
            "0.0229298, 0.0232927, 0.0233565, 0.02341, 0.023453, 0.0234881, 0.0235189", \
            "0.0228012, 0.0231658, 0.0232389, 0.0233065, 0.0233554, 0.0233924, 0.0234242", \
            "0.0228625, 0.0232246, 0.0232982, 0.0233505, 0.0233837, 0.023422, 0.0234556", \
            "0.0234334, 0.0237901, 0.0238761, 0.0239561, 0.0240234, 0.024068, 0.0241035", \
            "0.0251358, 0.0254776, 0.0255685, 0.0256484, 0.0257096, 0.02576, 0.0257998", \
            "0.0292255, 0.0295197, 0.0296186, 0.0297078, 0.0297883, 0.0298459, 0.0298904" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021931, 0.0222585, 0.022337, 0.0223985, 0.0224417, 0.0224694, 0.0224864", \
            "0.0215381, 0.0218619, 0.0219423, 0.0220055, 0.0220505, 0.0220793, 0.0220975", \
            "0.0215048, 0.0218243, 0.0219081, 0.0219883, 0.0220429, 0.022075, 0.0220943", \
            "0.0216877, 0.021996, 0.0220822, 0.0221623, 0.022232, 0.0222672, 0.0222905", \
            "0.0223808, 0.0226688, 0.0227561, 0.0228376, 0.0229116, 0.0229543, 0.0229819", \
            "0.0241919, 0.0244483, 0.0245363, 0.0246279, 0.0247211, 0.0247721, 0.0248075", \
            "0.0284204, 0.0286239, 0.0287077, 0.0287937, 0.0288754, 0.0289363, 0.0289808" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227959, 0.0231399, 0.0231932, 0.0232313, 0.0232577, 0.0232758, 0.0232892", \
            "0.0222373, 0.0225829, 0.0226368, 0.0226782, 0.0227073, 0.0227276, 0.0227423", \
            "0.0220709, 0.0224207, 0.0224852, 0.02254, 0.0225732, 0.0225957, 0.0226115", \
            "0.02211, 0.0224613, 0.0225306, 0.0225817, 0.0226309, 0.0226562, 0.0226753", \
            "0.0226719, 0.02302, 0.0230974, 0.0231546, 0.0231874, 0.0232213, 0.0232435", \
            "0.0243889, 0.0247166, 0.024806, 0.0248867, 0.0249592, 0.0250002, 0.025029", \
            "0.0285466, 0.0288376, 0.0289291, 0.0290177, 0.029099, 0.0291514, 0.0291877" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00409814;
      rise_capacitance : 0.00408339;
      rise_capacitance_range (0.00352232, 0.00563797);
      fall_capacitance : 0.00411289;
      fall_capacitance_range (0.00354243, 0.00577711);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00401492;
      rise_capacitance : 0.00433212;
      rise_capacitance_range (0.00366321, 0.00589975);
      fall_capacitance : 0.00369771;
      fall_capacitance_range (0.00337496, 0.0058781);
    }
  }
}
