/* vumaj_typ_1p20V_25C: written by vumaj/liberty.py from build/char, the slowest side state; do not edit */

library (vumaj_typ_1p20V_25C) {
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
  operating_conditions (vumaj_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : vumaj_typ_1p20V_25C;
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
            "0.0921343, 0.182472, 0.240061, 0.334599, 0.492641, 0.755955, 1.19483", \
            "0.120774, 0.210832, 0.268529, 0.363325, 0.521549, 0.784914, 1.22286", \
            "0.150141, 0.240259, 0.297975, 0.392806, 0.550971, 0.814233, 1.25198", \
            "0.195014, 0.287912, 0.34565, 0.44048, 0.598796, 0.862283, 1.30111", \
            "0.257689, 0.355321, 0.413203, 0.508524, 0.667025, 0.930485, 1.36939", \
            "0.343062, 0.451508, 0.509048, 0.603809, 0.762386, 1.02651, 1.46547", \
            "0.461207, 0.58962, 0.647936, 0.742636, 0.9011, 1.16487, 1.60413" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245305, 0.137618, 0.219697, 0.355988, 0.58439, 0.964884, 1.59948", \
            "0.0245282, 0.137549, 0.219601, 0.35587, 0.584341, 0.965164, 1.59959", \
            "0.0269189, 0.137622, 0.219608, 0.355887, 0.584265, 0.96515, 1.59995", \
            "0.0311266, 0.139898, 0.220462, 0.35613, 0.584381, 0.965122, 1.59994", \
            "0.0408454, 0.143972, 0.223412, 0.358068, 0.585698, 0.965593, 1.60006", \
            "0.0550854, 0.15351, 0.228753, 0.360694, 0.587779, 0.967686, 1.60149", \
            "0.0753164, 0.175023, 0.244971, 0.370685, 0.592595, 0.970618, 1.60372" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100506, 0.180747, 0.227931, 0.304777, 0.432873, 0.645616, 1.00118", \
            "0.126622, 0.20668, 0.253947, 0.330968, 0.459221, 0.672451, 1.02737", \
            "0.153994, 0.234292, 0.281601, 0.358672, 0.486929, 0.700219, 1.05467", \
            "0.194118, 0.278199, 0.325888, 0.402991, 0.53132, 0.744744, 1.10022", \
            "0.24678, 0.336015, 0.384036, 0.461919, 0.591195, 0.804535, 1.1599", \
            "0.312073, 0.412134, 0.46046, 0.537923, 0.666757, 0.881126, 1.23738", \
            "0.390263, 0.509157, 0.559645, 0.637786, 0.766695, 0.980735, 1.3369" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258549, 0.111121, 0.171705, 0.274558, 0.447817, 0.737092, 1.21904", \
            "0.0258389, 0.111143, 0.171688, 0.274467, 0.44774, 0.736969, 1.21906", \
            "0.0286212, 0.111653, 0.17189, 0.274447, 0.447733, 0.736931, 1.21922", \
            "0.0314849, 0.116753, 0.175385, 0.275689, 0.447869, 0.73703, 1.21915", \
            "0.0407648, 0.122411, 0.180531, 0.280872, 0.45118, 0.738313, 1.21941", \
            "0.0546687, 0.133641, 0.188721, 0.285293, 0.454867, 0.742503, 1.22271", \
            "0.074606, 0.156291, 0.20835, 0.300255, 0.463444, 0.746735, 1.22695" \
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
            "0.0890814, 0.179274, 0.236859, 0.331421, 0.48923, 0.752506, 1.19152", \
            "0.119711, 0.209326, 0.266834, 0.361445, 0.519566, 0.782848, 1.22193", \
            "0.146508, 0.236462, 0.293985, 0.388619, 0.546657, 0.809764, 1.24732", \
            "0.187922, 0.280719, 0.338344, 0.433007, 0.591129, 0.854426, 1.29321", \
            "0.246283, 0.34413, 0.401898, 0.496822, 0.655055, 0.918297, 1.35695", \
            "0.330986, 0.438267, 0.496116, 0.590925, 0.749252, 1.0128, 1.45156", \
            "0.449951, 0.575612, 0.634694, 0.729948, 0.888562, 1.15214, 1.59104" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240404, 0.137568, 0.219645, 0.355945, 0.584373, 0.964871, 1.59952", \
            "0.0240924, 0.137553, 0.219602, 0.355887, 0.584298, 0.965172, 1.59942", \
            "0.0253434, 0.137638, 0.219626, 0.35587, 0.58433, 0.96514, 1.59994", \
            "0.0293993, 0.138708, 0.220177, 0.356123, 0.584351, 0.965196, 1.59997", \
            "0.0374054, 0.141298, 0.221662, 0.35714, 0.585047, 0.965529, 1.59997", \
            "0.0510246, 0.148538, 0.225464, 0.358914, 0.586491, 0.966655, 1.60087", \
            "0.0704223, 0.165823, 0.236949, 0.365339, 0.58995, 0.969107, 1.60256" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0999257, 0.180295, 0.227561, 0.304349, 0.43251, 0.645232, 1.00093", \
            "0.124292, 0.204678, 0.252024, 0.329147, 0.457528, 0.670954, 1.02617", \
            "0.146598, 0.227623, 0.275035, 0.352191, 0.480558, 0.69397, 1.04893", \
            "0.180603, 0.264882, 0.31274, 0.390055, 0.518514, 0.732026, 1.0875", \
            "0.227615, 0.317114, 0.365271, 0.442958, 0.571952, 0.785494, 1.14089", \
            "0.287694, 0.387313, 0.436279, 0.514063, 0.642831, 0.856731, 1.21261", \
            "0.358481, 0.475777, 0.527372, 0.606644, 0.736192, 0.950393, 1.3062" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245381, 0.110315, 0.171649, 0.274489, 0.447788, 0.737001, 1.2192", \
            "0.0246017, 0.110312, 0.171603, 0.274446, 0.447742, 0.736922, 1.219", \
            "0.0260173, 0.110616, 0.171769, 0.274543, 0.447731, 0.736945, 1.21925", \
            "0.0298869, 0.112947, 0.173353, 0.275381, 0.448092, 0.737054, 1.2193", \
            "0.0378482, 0.117255, 0.176097, 0.277651, 0.449829, 0.738207, 1.2196", \
            "0.0508251, 0.127134, 0.182617, 0.280706, 0.451931, 0.740355, 1.22159", \
            "0.0695733, 0.147041, 0.198252, 0.29135, 0.457623, 0.744, 1.22461" \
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
            "0.0818823, 0.17159, 0.228953, 0.32327, 0.481097, 0.744372, 1.18356", \
            "0.111552, 0.201055, 0.258582, 0.353197, 0.511177, 0.774085, 1.21171", \
            "0.139669, 0.229647, 0.287184, 0.381859, 0.539935, 0.803078, 1.24052", \
            "0.181004, 0.27391, 0.331542, 0.426138, 0.584269, 0.847586, 1.28631", \
            "0.237892, 0.336149, 0.393799, 0.488873, 0.647214, 0.91037, 1.349", \
            "0.314694, 0.425156, 0.48259, 0.577083, 0.735355, 0.999139, 1.43773", \
            "0.418593, 0.552761, 0.611847, 0.706875, 0.865055, 1.1284, 1.56717" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256044, 0.137178, 0.219094, 0.355414, 0.583875, 0.964447, 1.59907", \
            "0.0259595, 0.137214, 0.219103, 0.355408, 0.583888, 0.964686, 1.59957", \
            "0.0295994, 0.137452, 0.219116, 0.355413, 0.583867, 0.964678, 1.5995", \
            "0.0373948, 0.139724, 0.22023, 0.355659, 0.583884, 0.964742, 1.59955", \
            "0.0498227, 0.143541, 0.222714, 0.357524, 0.585219, 0.965163, 1.59951", \
            "0.0675265, 0.153044, 0.227388, 0.359684, 0.587162, 0.967018, 1.60087", \
            "0.0929374, 0.176897, 0.243227, 0.368231, 0.591111, 0.969886, 1.60286" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.090182, 0.17134, 0.218649, 0.29538, 0.423278, 0.63583, 0.99162", \
            "0.117217, 0.198378, 0.245829, 0.32278, 0.450873, 0.663862, 1.0184", \
            "0.143418, 0.224934, 0.272463, 0.349472, 0.477637, 0.690847, 1.04565", \
            "0.180175, 0.265468, 0.313758, 0.390862, 0.519031, 0.732307, 1.08761", \
            "0.227739, 0.319303, 0.368047, 0.446053, 0.575409, 0.788577, 1.14379", \
            "0.286209, 0.391158, 0.441038, 0.518956, 0.647705, 0.862022, 1.21825", \
            "0.35446, 0.483484, 0.537801, 0.617878, 0.747251, 0.961161, 1.31701" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263569, 0.111216, 0.17173, 0.27391, 0.447142, 0.736397, 1.21867", \
            "0.026648, 0.111269, 0.171747, 0.273949, 0.447091, 0.736406, 1.21869", \
            "0.0298259, 0.111741, 0.171956, 0.27397, 0.447145, 0.736428, 1.21871", \
            "0.0368027, 0.115678, 0.174507, 0.275154, 0.447234, 0.736331, 1.21873", \
            "0.0482558, 0.121127, 0.178709, 0.278999, 0.449983, 0.737817, 1.21869", \
            "0.0648627, 0.132919, 0.185976, 0.282469, 0.452706, 0.740914, 1.22179", \
            "0.0889017, 0.158992, 0.206, 0.295367, 0.459339, 0.744295, 1.22522" \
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
            "0.0673309, 0.183212, 0.263561, 0.39683, 0.620682, 0.994417, 1.61701", \
            "0.0994947, 0.217046, 0.297723, 0.431125, 0.654816, 1.02679, 1.64632", \
            "0.125524, 0.243393, 0.324264, 0.457918, 0.681794, 1.05517, 1.67796", \
            "0.164044, 0.282393, 0.363377, 0.497145, 0.721085, 1.0945, 1.71699", \
            "0.217286, 0.338712, 0.426882, 0.56854, 0.793988, 1.16844, 1.7916", \
            "0.289042, 0.423436, 0.556938, 0.736128, 0.987245, 1.36428, 1.98816", \
            "0.387022, 0.536882, 0.723413, 0.967036, 1.2927, 1.73863, 2.37998" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029876, 0.192555, 0.305791, 0.493008, 0.806391, 1.32869, 2.19909", \
            "0.0329472, 0.192568, 0.305794, 0.493003, 0.80641, 1.32866, 2.19904", \
            "0.0439502, 0.192615, 0.305809, 0.493021, 0.806422, 1.3287, 2.19911", \
            "0.0652627, 0.20551, 0.308331, 0.493065, 0.806422, 1.32865, 2.19903", \
            "0.103518, 0.257495, 0.34869, 0.511701, 0.806904, 1.32872, 2.19904", \
            "0.166537, 0.355383, 0.454995, 0.607286, 0.868049, 1.34622, 2.19846", \
            "0.264079, 0.51886, 0.640087, 0.813862, 1.07626, 1.49767, 2.26877" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0868034, 0.176945, 0.266774, 0.414753, 0.662316, 1.07508, 1.76272", \
            "0.111282, 0.207472, 0.297552, 0.445887, 0.693686, 1.10614, 1.79288", \
            "0.131595, 0.2384, 0.328443, 0.476804, 0.724679, 1.13732, 1.82451", \
            "0.161005, 0.30159, 0.391216, 0.539323, 0.78709, 1.19974, 1.88715", \
            "0.200035, 0.41674, 0.518678, 0.666099, 0.913095, 1.32529, 2.01253", \
            "0.262486, 0.581247, 0.725064, 0.913491, 1.16791, 1.57817, 2.26411", \
            "0.378738, 0.812976, 1.01481, 1.28204, 1.63328, 2.09027, 2.77184" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0365329, 0.208748, 0.328294, 0.525861, 0.856502, 1.40735, 2.32517", \
            "0.0432713, 0.208756, 0.328295, 0.525858, 0.8565, 1.4073, 2.32521", \
            "0.0587529, 0.209002, 0.328308, 0.525876, 0.856464, 1.40734, 2.32512", \
            "0.0840183, 0.223829, 0.331815, 0.525858, 0.856471, 1.40733, 2.32518", \
            "0.122618, 0.286285, 0.374143, 0.542478, 0.856926, 1.40736, 2.32519", \
            "0.181304, 0.413204, 0.51047, 0.648777, 0.912795, 1.41596, 2.32523", \
            "0.273443, 0.604679, 0.74315, 0.921792, 1.16033, 1.57074, 2.371" \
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
            "0.0591826, 0.178298, 0.259292, 0.393048, 0.617229, 0.991232, 1.61391", \
            "0.0911679, 0.210184, 0.29148, 0.425529, 0.649751, 1.02251, 1.64182", \
            "0.115257, 0.234065, 0.315398, 0.449574, 0.673967, 1.04769, 1.67107", \
            "0.149922, 0.269338, 0.350537, 0.484666, 0.70906, 1.08285, 1.70561", \
            "0.196914, 0.333088, 0.432029, 0.572914, 0.798191, 1.1725, 1.79554", \
            "0.25888, 0.432693, 0.564217, 0.741913, 0.991929, 1.3686, 1.99231", \
            "0.340239, 0.551783, 0.734782, 0.975646, 1.29931, 1.74384, 2.38442" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293403, 0.192424, 0.305672, 0.492886, 0.806303, 1.3286, 2.19901", \
            "0.0354409, 0.192427, 0.305658, 0.492899, 0.806302, 1.32859, 2.19898", \
            "0.046445, 0.193833, 0.305671, 0.492892, 0.8063, 1.32856, 2.19901", \
            "0.0676427, 0.208939, 0.312329, 0.493418, 0.80632, 1.32857, 2.19902", \
            "0.105191, 0.260227, 0.351843, 0.515611, 0.811305, 1.32858, 2.19903", \
            "0.165444, 0.357889, 0.457653, 0.610133, 0.871834, 1.35059, 2.19934", \
            "0.256764, 0.519852, 0.642067, 0.81639, 1.07905, 1.50113, 2.27308" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0825301, 0.180602, 0.270402, 0.418434, 0.665842, 1.07853, 1.76617", \
            "0.110128, 0.210003, 0.300059, 0.448381, 0.696216, 1.10878, 1.79636", \
            "0.13426, 0.238574, 0.328737, 0.477163, 0.72509, 1.13782, 1.82517", \
            "0.16714, 0.295976, 0.386343, 0.534917, 0.782978, 1.19583, 1.88342", \
            "0.20945, 0.399627, 0.500936, 0.650772, 0.899052, 1.31205, 1.99981", \
            "0.262332, 0.55688, 0.690351, 0.872214, 1.13106, 1.54446, 2.23239", \
            "0.38013, 0.787726, 0.972689, 1.21823, 1.54994, 2.00775, 2.69781" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036531, 0.208748, 0.328296, 0.52587, 0.856488, 1.40734, 2.32515", \
            "0.040186, 0.208753, 0.328303, 0.525872, 0.856482, 1.40732, 2.32521", \
            "0.0510061, 0.208985, 0.328308, 0.525876, 0.856469, 1.40734, 2.32513", \
            "0.0721107, 0.219704, 0.331209, 0.525883, 0.856506, 1.40729, 2.32515", \
            "0.108322, 0.265927, 0.362397, 0.539062, 0.857328, 1.40733, 2.32522", \
            "0.163972, 0.365568, 0.465012, 0.61842, 0.900246, 1.41588, 2.32515", \
            "0.248043, 0.529406, 0.653629, 0.827463, 1.08747, 1.53304, 2.36431" \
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
