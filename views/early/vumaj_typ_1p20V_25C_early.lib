/* vumaj_typ_1p20V_25C_early: written by vumaj/liberty.py from build/char, the fastest side state, for read_liberty -min after the main file; do not edit */

library (vumaj_typ_1p20V_25C_early) {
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
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (vumaj_typ_1p20V_25C_early) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : vumaj_typ_1p20V_25C_early;
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (MAJ3_X1) {
    area : 14.5152;
    cell_leakage_power : 120.428;
    leakage_power () {
      value : 137.479;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 140.101;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 126.17;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 122.657;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 124.786;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 143.794;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 111.698;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 56.74;
      when : "A&B&C";
    }
    pin (Y) {
      direction : "output";
      function : "((A & B) | (A & C) | (B & C))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0865752, 0.177675, 0.234944, 0.329174, 0.486819, 0.749986, 1.18884", \
            "0.115615, 0.206551, 0.263985, 0.358512, 0.516455, 0.779612, 1.21853", \
            "0.140455, 0.232509, 0.289983, 0.384539, 0.542503, 0.805588, 1.24298", \
            "0.177426, 0.274108, 0.331907, 0.426456, 0.584483, 0.847685, 1.28625", \
            "0.229423, 0.332508, 0.390749, 0.486121, 0.644601, 0.907686, 1.3462", \
            "0.298573, 0.415427, 0.474359, 0.569451, 0.728038, 0.992164, 1.43074", \
            "0.394295, 0.535204, 0.598133, 0.694811, 0.853881, 1.11767, 1.55681" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240664, 0.137122, 0.218945, 0.355157, 0.583644, 0.964432, 1.5989", \
            "0.0240614, 0.137119, 0.218951, 0.355179, 0.583599, 0.964544, 1.59922", \
            "0.0256009, 0.137328, 0.218988, 0.355189, 0.583657, 0.964491, 1.59931", \
            "0.0306591, 0.139166, 0.22039, 0.355582, 0.583663, 0.964522, 1.59934", \
            "0.0386242, 0.141698, 0.222494, 0.358008, 0.585385, 0.965075, 1.59932", \
            "0.0531701, 0.147618, 0.225207, 0.35962, 0.587679, 0.967438, 1.60098", \
            "0.0742215, 0.163063, 0.234567, 0.364605, 0.590617, 0.97037, 1.60366" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0937189, 0.177613, 0.225055, 0.301939, 0.430009, 0.642621, 0.998533", \
            "0.119976, 0.203703, 0.251272, 0.32838, 0.456689, 0.670087, 1.02494", \
            "0.141155, 0.226785, 0.274427, 0.351552, 0.479857, 0.693219, 1.04838", \
            "0.170648, 0.262117, 0.311039, 0.388391, 0.516713, 0.730136, 1.08556", \
            "0.210742, 0.308236, 0.358005, 0.43683, 0.566986, 0.780317, 1.13555", \
            "0.259536, 0.369334, 0.420923, 0.500094, 0.62956, 0.844411, 1.20107", \
            "0.314473, 0.445916, 0.502804, 0.585572, 0.716545, 0.931223, 1.28754" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245577, 0.110365, 0.171673, 0.27391, 0.446882, 0.736046, 1.21838", \
            "0.0245782, 0.110323, 0.171615, 0.273888, 0.446932, 0.736111, 1.21821", \
            "0.0260073, 0.11048, 0.171667, 0.27399, 0.446915, 0.736132, 1.21848", \
            "0.0314094, 0.113278, 0.173444, 0.275174, 0.447193, 0.736086, 1.21847", \
            "0.0389264, 0.117137, 0.176693, 0.278524, 0.450457, 0.738244, 1.21842", \
            "0.0527502, 0.125295, 0.181365, 0.280894, 0.452908, 0.741455, 1.22238", \
            "0.0734498, 0.143534, 0.194274, 0.28889, 0.457293, 0.744545, 1.22589" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0889289, 0.178606, 0.235989, 0.33031, 0.48817, 0.751357, 1.19009", \
            "0.117473, 0.207547, 0.265225, 0.360004, 0.518229, 0.781579, 1.22024", \
            "0.143868, 0.234177, 0.291882, 0.386688, 0.544898, 0.808159, 1.24583", \
            "0.185688, 0.278277, 0.336031, 0.430868, 0.589164, 0.852608, 1.29152", \
            "0.245596, 0.343531, 0.401312, 0.49629, 0.654629, 0.918036, 1.35685", \
            "0.322597, 0.433651, 0.49168, 0.58642, 0.744641, 1.00815, 1.4467", \
            "0.432395, 0.565444, 0.625495, 0.720821, 0.879299, 1.14273, 1.58144" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0234585, 0.137038, 0.219098, 0.355407, 0.583879, 0.964472, 1.59901", \
            "0.0234976, 0.137044, 0.219083, 0.355412, 0.58388, 0.964662, 1.59904", \
            "0.024816, 0.137151, 0.219139, 0.355408, 0.583904, 0.964752, 1.59957", \
            "0.029017, 0.13843, 0.219767, 0.355654, 0.583946, 0.964795, 1.5996", \
            "0.0372336, 0.141116, 0.221584, 0.356898, 0.58474, 0.965145, 1.59957", \
            "0.0499105, 0.146814, 0.224731, 0.358894, 0.586288, 0.966468, 1.60058", \
            "0.0679604, 0.160814, 0.233831, 0.36431, 0.589925, 0.968971, 1.60249" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0956068, 0.175906, 0.22301, 0.299734, 0.427722, 0.640493, 0.995993", \
            "0.122314, 0.202843, 0.250142, 0.32719, 0.455516, 0.668938, 1.02388", \
            "0.14502, 0.226299, 0.273673, 0.350766, 0.479096, 0.692477, 1.04736", \
            "0.178508, 0.263694, 0.311514, 0.38874, 0.517158, 0.73066, 1.08613", \
            "0.22289, 0.31469, 0.362996, 0.44063, 0.569488, 0.782922, 1.13827", \
            "0.2777, 0.381882, 0.431371, 0.509197, 0.637744, 0.851332, 1.20688", \
            "0.342533, 0.467545, 0.520635, 0.600459, 0.729832, 0.943566, 1.29893" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240336, 0.109825, 0.171054, 0.273852, 0.447092, 0.736419, 1.21866", \
            "0.0241079, 0.109858, 0.171059, 0.273827, 0.447142, 0.736301, 1.21858", \
            "0.0256736, 0.110123, 0.171163, 0.273886, 0.44714, 0.736409, 1.21873", \
            "0.0298182, 0.112614, 0.172698, 0.274616, 0.447337, 0.7364, 1.21876", \
            "0.0369764, 0.116722, 0.175992, 0.276989, 0.448858, 0.737268, 1.21885", \
            "0.0487753, 0.124558, 0.181269, 0.280587, 0.45116, 0.739226, 1.22061", \
            "0.0662228, 0.14111, 0.194063, 0.289477, 0.457524, 0.742962, 1.22333" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0791894, 0.170504, 0.227785, 0.322004, 0.479762, 0.742936, 1.18197", \
            "0.108724, 0.199878, 0.257333, 0.351843, 0.50974, 0.77245, 1.20979", \
            "0.135789, 0.227952, 0.285433, 0.380013, 0.53802, 0.801115, 1.23895", \
            "0.175249, 0.271729, 0.329363, 0.423862, 0.581887, 0.845101, 1.28384", \
            "0.229473, 0.33385, 0.391528, 0.486476, 0.644722, 0.907769, 1.34632", \
            "0.30327, 0.423204, 0.48098, 0.575359, 0.733457, 0.997108, 1.43558", \
            "0.404555, 0.55123, 0.611783, 0.706641, 0.865028, 1.12821, 1.56682" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0234583, 0.137033, 0.218941, 0.355174, 0.583616, 0.964273, 1.59904", \
            "0.0235519, 0.137051, 0.218964, 0.355183, 0.583654, 0.964481, 1.59931", \
            "0.0259188, 0.137148, 0.219009, 0.355174, 0.583608, 0.964469, 1.59925", \
            "0.0317965, 0.138962, 0.220074, 0.355556, 0.583675, 0.964501, 1.59932", \
            "0.0419776, 0.141695, 0.222188, 0.357497, 0.585032, 0.964957, 1.59931", \
            "0.0570743, 0.148661, 0.225479, 0.359309, 0.586968, 0.966803, 1.60064", \
            "0.0797343, 0.167892, 0.237901, 0.366235, 0.590972, 0.969654, 1.60281" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.087767, 0.169998, 0.216967, 0.29357, 0.421407, 0.633942, 0.989762", \
            "0.114875, 0.196936, 0.244042, 0.320871, 0.448922, 0.661884, 1.01638", \
            "0.140217, 0.223864, 0.27101, 0.347888, 0.47598, 0.689137, 1.04384", \
            "0.17562, 0.264417, 0.312193, 0.389062, 0.517138, 0.730347, 1.08557", \
            "0.221482, 0.317506, 0.365407, 0.443083, 0.572281, 0.785287, 1.14032", \
            "0.2784, 0.387871, 0.436183, 0.513432, 0.641981, 0.856065, 1.21212", \
            "0.345816, 0.478079, 0.52937, 0.607943, 0.736904, 0.950631, 1.30629" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240394, 0.109831, 0.171052, 0.273831, 0.446928, 0.736144, 1.21844", \
            "0.0241284, 0.109851, 0.17106, 0.273839, 0.446882, 0.736119, 1.21845", \
            "0.026391, 0.110122, 0.171163, 0.273851, 0.446938, 0.736154, 1.21846", \
            "0.0319507, 0.113427, 0.173307, 0.27485, 0.447132, 0.736109, 1.21847", \
            "0.0417395, 0.11738, 0.176617, 0.278291, 0.449977, 0.737632, 1.2185", \
            "0.0565324, 0.12638, 0.181807, 0.280729, 0.452405, 0.740785, 1.22144", \
            "0.0789673, 0.148093, 0.197902, 0.291115, 0.458193, 0.744096, 1.22481" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00271494, 0.00313709, 0.00306341, 0.00323535, 0.00318518, 0.00529556, -0.000573148", \
            "0.00233871, 0.00273299, 0.00280795, 0.00289291, 0.00295207, 0.00345028, 0.00124038", \
            "0.00224566, 0.00258694, 0.0026542, 0.0027117, 0.00270918, 0.00278368, 0.00257883", \
            "0.00230002, 0.00257904, 0.00265862, 0.00271608, 0.00275984, 0.00280091, 0.00261821", \
            "0.00271163, 0.00287656, 0.00294973, 0.00303019, 0.00309071, 0.00315909, 0.00322571", \
            "0.00396154, 0.00396547, 0.00402381, 0.00409303, 0.00415858, 0.00422875, 0.00424533", \
            "0.00702774, 0.00677281, 0.00680404, 0.00684875, 0.00690605, 0.00696921, 0.00701499" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109304, 0.0114607, 0.0116978, 0.0114424, 0.0115545, 0.0114433, 0.00697284", \
            "0.0106678, 0.0111454, 0.0112375, 0.0112834, 0.0112214, 0.0106096, 0.0108509", \
            "0.0106445, 0.0110763, 0.0111679, 0.0111788, 0.0112447, 0.0113598, 0.0113594", \
            "0.0107587, 0.0111079, 0.0111957, 0.0112979, 0.0113661, 0.0114082, 0.0114855", \
            "0.0112488, 0.0114887, 0.0115788, 0.0116498, 0.011736, 0.0117864, 0.0118422", \
            "0.0126012, 0.0126531, 0.0127276, 0.0128048, 0.0128819, 0.0129434, 0.0129975", \
            "0.0157363, 0.0155064, 0.0155459, 0.015612, 0.0156816, 0.0157438, 0.015719" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00220739, 0.00260849, 0.00253979, 0.00282397, 0.00271668, 0.00550959, -0.00248613", \
            "0.00202307, 0.00240995, 0.00247764, 0.00256193, 0.00270273, 0.00340629, 0.000799491", \
            "0.00197073, 0.00231506, 0.0023787, 0.00245136, 0.00242397, 0.00251254, 0.00233538", \
            "0.00200195, 0.00229722, 0.00237877, 0.00242777, 0.00247673, 0.00246702, 0.00231407", \
            "0.00231708, 0.00250199, 0.00257737, 0.00266349, 0.00271722, 0.00277773, 0.00296715", \
            "0.00341378, 0.00344755, 0.00350972, 0.00358163, 0.00364914, 0.00371682, 0.0037205", \
            "0.00623436, 0.00603283, 0.00607143, 0.00611966, 0.00618172, 0.00624705, 0.0063089" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116817, 0.0122362, 0.0125492, 0.0120916, 0.0123102, 0.0125911, 0.0111152", \
            "0.0115496, 0.0120684, 0.0121696, 0.0122511, 0.0121535, 0.011673, 0.0114767", \
            "0.0115257, 0.0120068, 0.0121111, 0.012124, 0.0122138, 0.0123606, 0.0124077", \
            "0.0115812, 0.0119833, 0.0120807, 0.0122052, 0.0122892, 0.0123424, 0.0124135", \
            "0.0119611, 0.0122736, 0.0123765, 0.0124528, 0.0125595, 0.0126166, 0.0126596", \
            "0.0131615, 0.013316, 0.0134047, 0.0134936, 0.0135841, 0.0136602, 0.0137409", \
            "0.0160209, 0.0159496, 0.0160058, 0.01609, 0.0161737, 0.0162478, 0.0161926" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00340905, 0.00381314, 0.00390708, 0.00380488, 0.00384659, 0.00395571, 0.00514031", \
            "0.00315819, 0.00350847, 0.00359245, 0.0036451, 0.00368002, 0.00429316, 0.00304205", \
            "0.00315523, 0.0034439, 0.00351135, 0.00356691, 0.00355431, 0.00358373, 0.00332188", \
            "0.00334867, 0.00355957, 0.0036324, 0.00369345, 0.00374997, 0.00374455, 0.00368486", \
            "0.00396946, 0.0040535, 0.00411567, 0.00418256, 0.00424404, 0.00428307, 0.00447345", \
            "0.00548085, 0.00537385, 0.00541628, 0.00547177, 0.00553094, 0.0055928, 0.00559364", \
            "0.00887529, 0.00845252, 0.00845689, 0.00848316, 0.00852815, 0.00858239, 0.00862208" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0089128, 0.0093492, 0.00945909, 0.00926511, 0.00938288, 0.00945421, 0.00556969", \
            "0.008684, 0.00908521, 0.00916821, 0.00921151, 0.00921439, 0.00898006, 0.00728799", \
            "0.00870977, 0.00905946, 0.0091374, 0.00916536, 0.00921608, 0.00930597, 0.00929099", \
            "0.00893139, 0.00919206, 0.00927009, 0.00934964, 0.00940772, 0.00944031, 0.00953995", \
            "0.00958746, 0.00971641, 0.0097917, 0.00985995, 0.00992965, 0.00997183, 0.00999876", \
            "0.0111432, 0.0110562, 0.0111132, 0.0111789, 0.0112456, 0.0113033, 0.011358", \
            "0.0145756, 0.0141416, 0.0141581, 0.0142017, 0.0142572, 0.0143126, 0.0143388" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00487876;
      rise_capacitance : 0.00490644;
      rise_capacitance_range (0.00485551, 0.00496845);
      fall_capacitance : 0.00485107;
      fall_capacitance_range (0.00455899, 0.00495107);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00473986;
      rise_capacitance : 0.00478689;
      rise_capacitance_range (0.00463793, 0.00499787);
      fall_capacitance : 0.00469282;
      fall_capacitance_range (0.00438167, 0.00486799);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00302084;
      rise_capacitance : 0.00302627;
      rise_capacitance_range (0.00300647, 0.00305849);
      fall_capacitance : 0.00301541;
      fall_capacitance_range (0.00287026, 0.00303361);
    }
  }
  cell (XOR2_X1) {
    area : 14.5152;
    cell_leakage_power : 130.296;
    leakage_power () {
      value : 173.771;
      when : "!A&!B";
    }
    leakage_power () {
      value : 131.987;
      when : "!A&B";
    }
    leakage_power () {
      value : 106.416;
      when : "A&!B";
    }
    leakage_power () {
      value : 109.009;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "(A ^ B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373636, 0.155718, 0.236822, 0.370693, 0.594764, 0.968248, 1.59105", \
            "0.0600957, 0.182206, 0.263656, 0.397931, 0.622387, 0.996131, 1.6185", \
            "0.0730158, 0.206409, 0.288047, 0.422486, 0.647073, 1.02095, 1.64365", \
            "0.0877125, 0.253743, 0.336528, 0.471281, 0.696102, 1.07017, 1.69305", \
            "0.100219, 0.326791, 0.419577, 0.552884, 0.776855, 1.15022, 1.77278", \
            "0.105347, 0.417826, 0.498447, 0.632064, 0.855818, 1.22858, 1.85098", \
            "0.0921532, 0.531908, 0.611952, 0.745161, 0.968845, 1.34195, 1.96362" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025522, 0.188124, 0.301281, 0.488408, 0.801709, 1.3239, 2.19422", \
            "0.0303901, 0.188121, 0.301274, 0.488401, 0.801714, 1.32392, 2.19415", \
            "0.0309576, 0.18975, 0.301279, 0.488416, 0.80172, 1.32388, 2.19424", \
            "0.0345844, 0.191661, 0.305223, 0.489, 0.80171, 1.32387, 2.19423", \
            "0.0425376, 0.191392, 0.30436, 0.49179, 0.80567, 1.32393, 2.19425", \
            "0.0551708, 0.193928, 0.305036, 0.491496, 0.804878, 1.32736, 2.19457", \
            "0.0741837, 0.203623, 0.309304, 0.49359, 0.805749, 1.32699, 2.19743" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04444, 0.165263, 0.213423, 0.292507, 0.425073, 0.645843, 1.01564", \
            "0.0745387, 0.190177, 0.238535, 0.317957, 0.450746, 0.672013, 1.04031", \
            "0.0989509, 0.212133, 0.260615, 0.340114, 0.472965, 0.694339, 1.06323", \
            "0.13472, 0.24504, 0.29418, 0.373788, 0.506622, 0.727964, 1.09701", \
            "0.186378, 0.28959, 0.338987, 0.419089, 0.552523, 0.773679, 1.14243", \
            "0.248622, 0.349181, 0.39958, 0.479898, 0.613111, 0.834761, 1.20377", \
            "0.303253, 0.423586, 0.477541, 0.560267, 0.695068, 0.917234, 1.28622" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241833, 0.113487, 0.177546, 0.284778, 0.46515, 0.765985, 1.26731", \
            "0.0244888, 0.113479, 0.177533, 0.284779, 0.465131, 0.76595, 1.26738", \
            "0.026637, 0.113852, 0.177669, 0.2848, 0.465097, 0.766025, 1.26754", \
            "0.0307609, 0.116469, 0.179309, 0.285609, 0.465253, 0.766044, 1.26757", \
            "0.0383744, 0.120229, 0.181981, 0.287677, 0.466869, 0.76689, 1.26747", \
            "0.0507817, 0.128889, 0.187605, 0.290759, 0.468856, 0.768525, 1.26906", \
            "0.0693249, 0.148325, 0.203225, 0.302095, 0.476127, 0.772926, 1.27177" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0410124, 0.159339, 0.240481, 0.374356, 0.598461, 0.971884, 1.59473", \
            "0.0653064, 0.186065, 0.267463, 0.401703, 0.626136, 0.999846, 1.62219", \
            "0.0802455, 0.210486, 0.292027, 0.426376, 0.650899, 1.02473, 1.6474", \
            "0.0984477, 0.258318, 0.340758, 0.475374, 0.700078, 1.07406, 1.69687", \
            "0.116434, 0.319728, 0.400656, 0.534509, 0.75874, 1.13247, 1.75532", \
            "0.130054, 0.390945, 0.471397, 0.60492, 0.828829, 1.20221, 1.82489", \
            "0.130996, 0.492399, 0.572631, 0.705851, 0.929454, 1.30245, 1.92464" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259044, 0.188126, 0.301279, 0.4884, 0.801728, 1.32387, 2.19416", \
            "0.0266173, 0.188124, 0.301279, 0.48839, 0.801721, 1.32392, 2.19421", \
            "0.0289817, 0.188139, 0.301292, 0.488417, 0.801731, 1.32387, 2.1942", \
            "0.0345937, 0.188382, 0.301369, 0.488449, 0.801697, 1.32393, 2.19422", \
            "0.0442328, 0.189444, 0.301847, 0.488683, 0.801768, 1.3239, 2.19425", \
            "0.058684, 0.193588, 0.303672, 0.489667, 0.802311, 1.32408, 2.19427", \
            "0.080142, 0.207527, 0.310805, 0.49344, 0.804672, 1.32518, 2.19468" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0483366, 0.161247, 0.209533, 0.288774, 0.421363, 0.642325, 1.01181", \
            "0.0768778, 0.189062, 0.237542, 0.317046, 0.449865, 0.670936, 1.03895", \
            "0.0999817, 0.214658, 0.263215, 0.342804, 0.47573, 0.697128, 1.06602", \
            "0.134986, 0.251001, 0.300399, 0.38003, 0.51291, 0.734272, 1.10329", \
            "0.185936, 0.298344, 0.347647, 0.428056, 0.562138, 0.783344, 1.1522", \
            "0.261501, 0.361452, 0.411147, 0.491162, 0.624585, 0.846849, 1.21661", \
            "0.322629, 0.443189, 0.495792, 0.577297, 0.711427, 0.933562, 1.30301" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241799, 0.113418, 0.177495, 0.284713, 0.465091, 0.765938, 1.2673", \
            "0.0244668, 0.11344, 0.177492, 0.284769, 0.465131, 0.765958, 1.26738", \
            "0.0273963, 0.113889, 0.177655, 0.284759, 0.465135, 0.766, 1.26752", \
            "0.0326953, 0.117248, 0.179916, 0.285971, 0.465285, 0.765973, 1.26753", \
            "0.0418953, 0.120584, 0.182646, 0.288944, 0.467915, 0.767491, 1.26751", \
            "0.0558478, 0.12907, 0.187428, 0.290995, 0.469901, 0.770207, 1.27039", \
            "0.0768954, 0.149942, 0.202952, 0.301213, 0.475835, 0.773612, 1.27337" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00551656, 0.00555594, 0.00574683, 0.00513762, 0.00548425, 0.00676578, 0.00462225", \
            "0.00525834, 0.00543961, 0.00547078, 0.00545772, 0.00537507, 0.00567711, 0.00447763", \
            "0.00522791, 0.00541521, 0.00544478, 0.00545487, 0.00548128, 0.00540631, 0.00529168", \
            "0.0053712, 0.00549219, 0.00553133, 0.00557181, 0.00559065, 0.00563288, 0.00575051", \
            "0.00595197, 0.00587551, 0.00589547, 0.0059138, 0.00594463, 0.00595458, 0.00591812", \
            "0.00754181, 0.00701282, 0.00694337, 0.00689533, 0.00686653, 0.00685037, 0.00686483", \
            "0.0111897, 0.00991801, 0.00962372, 0.009369, 0.00915598, 0.00898611, 0.00876867" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00517499, 0.00534512, 0.00540003, 0.005331, 0.00531403, 0.00690639, 0.00878141", \
            "0.00495448, 0.00520341, 0.005216, 0.00526896, 0.00513708, 0.00529248, 0.00423723", \
            "0.00494859, 0.00518212, 0.00521352, 0.00521896, 0.00524056, 0.00527379, 0.00532806", \
            "0.00511625, 0.00523432, 0.00526675, 0.00529827, 0.0053108, 0.00532382, 0.00528836", \
            "0.00572342, 0.00560939, 0.00560574, 0.00559861, 0.00559982, 0.00559162, 0.00559072", \
            "0.00731175, 0.00680967, 0.00670013, 0.00660059, 0.00651683, 0.00644676, 0.00639518", \
            "0.0109056, 0.00982789, 0.00951386, 0.00920013, 0.00890055, 0.00863652, 0.00834343" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00494406, 0.00520856, 0.0053214, 0.00478107, 0.00523928, 0.00799444, 0.00339628", \
            "0.00475086, 0.00501071, 0.00506524, 0.0050813, 0.00505802, 0.00519333, 0.00446613", \
            "0.00475664, 0.0049899, 0.00504375, 0.00508788, 0.00512319, 0.00506973, 0.00501152", \
            "0.00493369, 0.00508126, 0.0051332, 0.00518927, 0.00523241, 0.00529265, 0.00543431", \
            "0.00553561, 0.00548447, 0.00550804, 0.00553676, 0.00557612, 0.00561511, 0.00555769", \
            "0.0071283, 0.00665998, 0.00658965, 0.00654137, 0.00651546, 0.00650814, 0.00651892", \
            "0.0107615, 0.00965746, 0.009366, 0.00910334, 0.0088817, 0.00870701, 0.00851384" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00492822, 0.00513831, 0.00516626, 0.00501612, 0.00510626, 0.00568352, 0.00843615", \
            "0.00476094, 0.0050352, 0.00508803, 0.00513719, 0.00504594, 0.00538266, 0.00365687", \
            "0.00478533, 0.00505249, 0.00510298, 0.00512566, 0.0051627, 0.00521108, 0.00522425", \
            "0.00497202, 0.00516098, 0.00521596, 0.00527023, 0.00530459, 0.0053309, 0.00534389", \
            "0.00558279, 0.00557607, 0.0056084, 0.00563741, 0.00567096, 0.00568993, 0.00569161", \
            "0.00716892, 0.00675327, 0.00669448, 0.00665045, 0.0066209, 0.00660078, 0.00659697", \
            "0.0107579, 0.00971668, 0.00945253, 0.00920697, 0.00898815, 0.00880664, 0.00860376" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00472755;
      rise_capacitance : 0.00471485;
      rise_capacitance_range (0.00449738, 0.00496162);
      fall_capacitance : 0.00474025;
      fall_capacitance_range (0.00436212, 0.004992);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00482836;
      rise_capacitance : 0.00485601;
      rise_capacitance_range (0.00452893, 0.00518393);
      fall_capacitance : 0.00480071;
      fall_capacitance_range (0.00424832, 0.00513513);
    }
  }
}
