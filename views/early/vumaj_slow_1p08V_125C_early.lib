/* vumaj_slow_1p08V_125C_early: written by vumaj/liberty.py from build/char, the fastest side state, for read_liberty -min after the main file; do not edit */

library (vumaj_slow_1p08V_125C_early) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (vumaj_slow_1p08V_125C_early) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : vumaj_slow_1p08V_125C_early;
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
    cell_leakage_power : 672.26;
    leakage_power () {
      value : 428.706;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 531.354;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 524.645;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 953.532;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 517.191;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 839.494;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1070.78;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 512.374;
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
            "0.139346, 0.281901, 0.371534, 0.519058, 0.76582, 1.17717, 1.863", \
            "0.171228, 0.313648, 0.403411, 0.551146, 0.798128, 1.20961, 1.89458", \
            "0.201433, 0.343699, 0.433532, 0.581354, 0.828424, 1.2399, 1.92547", \
            "0.254871, 0.3997, 0.489584, 0.637472, 0.884607, 1.29612, 1.98181", \
            "0.334129, 0.487807, 0.578728, 0.726571, 0.973654, 1.38522, 2.07105", \
            "0.44435, 0.612545, 0.703798, 0.852766, 1.10128, 1.51256, 2.19819", \
            "0.591508, 0.789689, 0.883362, 1.03238, 1.28029, 1.69298, 2.37957" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038396, 0.212849, 0.339217, 0.549668, 0.902605, 1.49075, 2.47141", \
            "0.0383472, 0.21286, 0.339221, 0.549652, 0.902608, 1.49097, 2.47154", \
            "0.0384028, 0.212872, 0.339234, 0.549654, 0.90261, 1.49097, 2.47164", \
            "0.0420057, 0.213358, 0.339338, 0.549656, 0.9026, 1.49096, 2.47163", \
            "0.0518365, 0.217324, 0.342499, 0.551059, 0.902684, 1.49099, 2.4716", \
            "0.0688532, 0.222874, 0.346367, 0.555585, 0.906366, 1.49289, 2.47168", \
            "0.0981744, 0.237887, 0.35415, 0.559535, 0.910869, 1.49729, 2.47559" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.146109, 0.283734, 0.363182, 0.492439, 0.707957, 1.06591, 1.66375", \
            "0.17606, 0.313428, 0.393004, 0.522518, 0.738237, 1.09685, 1.69398", \
            "0.203496, 0.340712, 0.420338, 0.549915, 0.765709, 1.12453, 1.72203", \
            "0.248865, 0.390488, 0.470242, 0.599885, 0.815735, 1.17462, 1.77206", \
            "0.312566, 0.464279, 0.546561, 0.676917, 0.892725, 1.25166, 1.84924", \
            "0.395169, 0.560646, 0.64394, 0.775972, 0.994467, 1.35419, 1.9514", \
            "0.490841, 0.683256, 0.770715, 0.903807, 1.12115, 1.48171, 2.08187" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394279, 0.182755, 0.284978, 0.456112, 0.744958, 1.22757, 2.03185", \
            "0.0393927, 0.182643, 0.284981, 0.456133, 0.745078, 1.22758, 2.03184", \
            "0.0394844, 0.182634, 0.284967, 0.456142, 0.745073, 1.22761, 2.03212", \
            "0.0433511, 0.183066, 0.285479, 0.456271, 0.745084, 1.22764, 2.03211", \
            "0.0538157, 0.188689, 0.289278, 0.459493, 0.745949, 1.22767, 2.03218", \
            "0.0701804, 0.195946, 0.294606, 0.464779, 0.751935, 1.23211, 2.03316", \
            "0.0989892, 0.213705, 0.305287, 0.469899, 0.756043, 1.23796, 2.03996" \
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
            "0.142921, 0.283243, 0.373029, 0.520726, 0.767726, 1.17937, 1.86535", \
            "0.174787, 0.315946, 0.406207, 0.554499, 0.802039, 1.21397, 1.89898", \
            "0.204815, 0.345836, 0.436144, 0.584503, 0.832133, 1.24421, 1.93029", \
            "0.261524, 0.403203, 0.493551, 0.641975, 0.889636, 1.30171, 1.9879", \
            "0.350223, 0.496617, 0.587087, 0.735473, 0.983159, 1.3953, 2.0817", \
            "0.474472, 0.634234, 0.724682, 0.873047, 1.12075, 1.53238, 2.21825", \
            "0.636548, 0.82375, 0.915273, 1.06352, 1.31099, 1.72299, 2.40904" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374175, 0.212828, 0.339588, 0.550174, 0.90311, 1.49125, 2.4718", \
            "0.0374219, 0.212829, 0.339595, 0.550183, 0.903108, 1.49144, 2.47189", \
            "0.0375096, 0.212841, 0.339595, 0.550183, 0.9031, 1.49143, 2.47206", \
            "0.0403094, 0.213084, 0.339682, 0.550216, 0.90315, 1.49147, 2.47214", \
            "0.0489618, 0.215891, 0.341132, 0.550875, 0.903294, 1.49153, 2.47216", \
            "0.0653927, 0.221663, 0.344993, 0.553405, 0.905144, 1.49256, 2.47231", \
            "0.0910286, 0.235111, 0.352806, 0.558171, 0.908473, 1.49529, 2.47456" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.148438, 0.280465, 0.359461, 0.488494, 0.703817, 1.06183, 1.65935", \
            "0.179275, 0.311676, 0.390904, 0.520324, 0.735985, 1.09452, 1.69156", \
            "0.206731, 0.339188, 0.418509, 0.548039, 0.76384, 1.12266, 1.72015", \
            "0.25543, 0.389783, 0.469248, 0.598907, 0.814815, 1.17372, 1.77117", \
            "0.325887, 0.467652, 0.54796, 0.677892, 0.893898, 1.25296, 1.8506", \
            "0.416392, 0.571998, 0.65302, 0.783374, 0.999974, 1.35912, 1.95659", \
            "0.522771, 0.704876, 0.788381, 0.919144, 1.13514, 1.49409, 2.09181" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386256, 0.181753, 0.284374, 0.456303, 0.7455, 1.22813, 2.03252", \
            "0.0386446, 0.181762, 0.284383, 0.456316, 0.745588, 1.22811, 2.03237", \
            "0.0387993, 0.181786, 0.284394, 0.456318, 0.745583, 1.22813, 2.03258", \
            "0.0422748, 0.182424, 0.284667, 0.456417, 0.745593, 1.22819, 2.03264", \
            "0.0505456, 0.187274, 0.287666, 0.45793, 0.74612, 1.22833, 2.03278", \
            "0.0656233, 0.195181, 0.293778, 0.462057, 0.748916, 1.2301, 2.03341", \
            "0.0902913, 0.212018, 0.30497, 0.469521, 0.753643, 1.23386, 2.03631" \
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
            "0.127738, 0.270664, 0.360276, 0.507758, 0.754503, 1.16587, 1.85169", \
            "0.157155, 0.299893, 0.389688, 0.537457, 0.784448, 1.19582, 1.88102", \
            "0.188454, 0.331137, 0.421007, 0.568877, 0.815938, 1.22732, 1.91263", \
            "0.244238, 0.389453, 0.47932, 0.627238, 0.874418, 1.28605, 1.97182", \
            "0.324254, 0.478486, 0.569, 0.716723, 0.963766, 1.37532, 2.06124", \
            "0.432915, 0.605422, 0.695594, 0.843787, 1.0917, 1.50288, 2.18845", \
            "0.579618, 0.787206, 0.87858, 1.02612, 1.27305, 1.68496, 2.3711" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374168, 0.212826, 0.33924, 0.549662, 0.902597, 1.49088, 2.47137", \
            "0.0374356, 0.212831, 0.339255, 0.549672, 0.902597, 1.49097, 2.47131", \
            "0.0376221, 0.212846, 0.339265, 0.549672, 0.902603, 1.49092, 2.4716", \
            "0.0426163, 0.213157, 0.339416, 0.54967, 0.902593, 1.49099, 2.47161", \
            "0.054806, 0.2171, 0.341971, 0.550936, 0.902716, 1.49095, 2.47166", \
            "0.0756896, 0.223284, 0.345932, 0.554738, 0.905673, 1.49254, 2.47167", \
            "0.106575, 0.240977, 0.355367, 0.559334, 0.909536, 1.49627, 2.47494" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137957, 0.271955, 0.35065, 0.479395, 0.69442, 1.05204, 1.64932", \
            "0.165232, 0.299108, 0.377926, 0.50691, 0.722085, 1.08016, 1.67652", \
            "0.194734, 0.328528, 0.407422, 0.536493, 0.751787, 1.11001, 1.70649", \
            "0.246254, 0.383645, 0.462577, 0.591707, 0.807081, 1.16546, 1.76246", \
            "0.316591, 0.462778, 0.543089, 0.672398, 0.887587, 1.24589, 1.84283", \
            "0.405046, 0.566202, 0.646147, 0.776121, 0.993003, 1.35166, 1.94822", \
            "0.51072, 0.699389, 0.780544, 0.910061, 1.12572, 1.48498, 2.08377" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386233, 0.181741, 0.284382, 0.456134, 0.745042, 1.22746, 2.03207", \
            "0.0386536, 0.181764, 0.284376, 0.456159, 0.745068, 1.22742, 2.03182", \
            "0.0388467, 0.181787, 0.284386, 0.456168, 0.74508, 1.22764, 2.0321", \
            "0.0438709, 0.182543, 0.284635, 0.456257, 0.745109, 1.22764, 2.03209", \
            "0.0553455, 0.188883, 0.289028, 0.458774, 0.745741, 1.22767, 2.03218", \
            "0.0753092, 0.196579, 0.294504, 0.464132, 0.750828, 1.2309, 2.03288", \
            "0.105356, 0.216639, 0.306631, 0.470025, 0.755236, 1.23643, 2.03798" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00234321, 0.00268077, 0.00267022, 0.0028417, 0.00279924, 0.00242965, 0.00432548", \
            "0.00209054, 0.00242963, 0.00247667, 0.00250908, 0.00246394, 0.0024653, 0.00262413", \
            "0.00197737, 0.00229768, 0.00235306, 0.00239001, 0.00242674, 0.00249211, 0.00251006", \
            "0.00190544, 0.00219455, 0.002255, 0.00229339, 0.00232695, 0.0023245, 0.00225658", \
            "0.00196535, 0.00219479, 0.00225789, 0.00232121, 0.00236213, 0.00239753, 0.00243212", \
            "0.00232144, 0.0024702, 0.00253185, 0.00259367, 0.00264874, 0.00269422, 0.00273215", \
            "0.00338142, 0.0034025, 0.00345464, 0.00350996, 0.00356831, 0.00362281, 0.00367547" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00867713, 0.00914265, 0.00929588, 0.00911835, 0.00926824, 0.00859888, 0.0129081", \
            "0.00849336, 0.0089268, 0.00900213, 0.00904731, 0.00906114, 0.0093573, 0.0083137", \
            "0.00842641, 0.00883495, 0.00890817, 0.00892654, 0.00897475, 0.0090154, 0.00901331", \
            "0.00839923, 0.00876065, 0.00883297, 0.00891974, 0.00898442, 0.00903318, 0.00897259", \
            "0.00850301, 0.00880889, 0.00888952, 0.00895, 0.00902242, 0.00906694, 0.00911229", \
            "0.00890766, 0.00910621, 0.00918212, 0.00925391, 0.00932211, 0.00937729, 0.00942057", \
            "0.010001, 0.010047, 0.0101023, 0.0101716, 0.0102366, 0.0102906, 0.0102752" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00194046, 0.00226787, 0.00219394, 0.00235282, 0.00237716, 0.0020817, 0.00539901", \
            "0.00180959, 0.00214041, 0.00218629, 0.002225, 0.00221921, 0.00283804, 0.00330095", \
            "0.0017521, 0.0020732, 0.00212606, 0.00217803, 0.00222557, 0.0022729, 0.00229278", \
            "0.00170746, 0.00200783, 0.00206922, 0.00210169, 0.00213067, 0.00212353, 0.00209456", \
            "0.00173586, 0.00197965, 0.00204424, 0.00211172, 0.00214865, 0.00219002, 0.00223313", \
            "0.00199337, 0.00216223, 0.00222707, 0.00229191, 0.00234698, 0.00239384, 0.00242223", \
            "0.00289675, 0.0029463, 0.0030042, 0.00306241, 0.00312398, 0.00318138, 0.0032303" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00922774, 0.00972455, 0.00995638, 0.00964676, 0.0098476, 0.00915382, 0.0121863", \
            "0.00914235, 0.00961798, 0.00971192, 0.00976431, 0.00974621, 0.00967072, 0.00863778", \
            "0.00910322, 0.00956087, 0.00964842, 0.00965861, 0.00972882, 0.00979318, 0.00979126", \
            "0.00906819, 0.00948174, 0.00956538, 0.00967185, 0.00975071, 0.00981461, 0.00978317", \
            "0.00911096, 0.00948257, 0.0095771, 0.00964644, 0.00973864, 0.00979285, 0.00986501", \
            "0.00940433, 0.00968565, 0.00977645, 0.00986185, 0.0099449, 0.0100142, 0.0100795", \
            "0.010338, 0.0104954, 0.0105665, 0.0106531, 0.0107332, 0.0108004, 0.0107641" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00286246, 0.00317418, 0.00320264, 0.00319829, 0.00323782, 0.00375587, 0.00254946", \
            "0.00267701, 0.00297083, 0.00301758, 0.00304103, 0.00304207, 0.00330222, 0.00343389", \
            "0.00260402, 0.00287536, 0.0029258, 0.00294755, 0.0029892, 0.00304646, 0.00302332", \
            "0.00260478, 0.00283646, 0.00289101, 0.00293129, 0.00295903, 0.00296027, 0.0028668", \
            "0.00278552, 0.00295229, 0.00300714, 0.00306103, 0.0031021, 0.00313258, 0.00315988", \
            "0.0033256, 0.00339882, 0.00344738, 0.00349898, 0.00354634, 0.00358431, 0.00361285", \
            "0.00462059, 0.00454728, 0.00458083, 0.0046229, 0.00466934, 0.0047143, 0.00474626" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00713931, 0.00749985, 0.00757921, 0.00749693, 0.00755358, 0.00776383, 0.00828494", \
            "0.00696071, 0.00730307, 0.00735294, 0.0073856, 0.00734865, 0.00741904, 0.00732268", \
            "0.00690079, 0.00722515, 0.00728096, 0.00729011, 0.00732269, 0.00733227, 0.00730227", \
            "0.00691276, 0.0071915, 0.00725202, 0.00731359, 0.00736048, 0.00739971, 0.00736335", \
            "0.00710171, 0.00731159, 0.00737698, 0.00743107, 0.00748382, 0.00751735, 0.0075486", \
            "0.00764548, 0.00774131, 0.00780049, 0.00785955, 0.0079149, 0.00796046, 0.00799696", \
            "0.00892925, 0.00885534, 0.0088951, 0.00894745, 0.00900102, 0.00904888, 0.00906991" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00470545;
      rise_capacitance : 0.0047323;
      rise_capacitance_range (0.0046731, 0.00481815);
      fall_capacitance : 0.0046786;
      fall_capacitance_range (0.00439501, 0.0047807);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00457183;
      rise_capacitance : 0.00461712;
      rise_capacitance_range (0.00445901, 0.00477635);
      fall_capacitance : 0.00452654;
      fall_capacitance_range (0.00423515, 0.00466349);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00293183;
      rise_capacitance : 0.00293634;
      rise_capacitance_range (0.00291769, 0.00295506);
      fall_capacitance : 0.00292732;
      fall_capacitance_range (0.00279027, 0.00293922);
    }
  }
  cell (XOR2_X1) {
    area : 14.5152;
    cell_leakage_power : 840.238;
    leakage_power () {
      value : 708.265;
      when : "!A&!B";
    }
    leakage_power () {
      value : 601.627;
      when : "!A&B";
    }
    leakage_power () {
      value : 723.911;
      when : "A&!B";
    }
    leakage_power () {
      value : 1327.15;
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
            "0.0552318, 0.241144, 0.368901, 0.579832, 0.932847, 1.52094, 2.50187", \
            "0.084427, 0.272092, 0.400243, 0.611618, 0.965057, 1.5536, 2.53387", \
            "0.105552, 0.299254, 0.427599, 0.639149, 0.992723, 1.58144, 2.56208", \
            "0.134026, 0.352475, 0.481169, 0.692999, 1.0468, 1.63569, 2.61652", \
            "0.16594, 0.453472, 0.587421, 0.799916, 1.15418, 1.74341, 2.72449", \
            "0.192183, 0.603403, 0.735382, 0.945694, 1.29789, 1.88568, 2.86567", \
            "0.201133, 0.771033, 0.897545, 1.1077, 1.46003, 2.0469, 3.02649" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399684, 0.292151, 0.467641, 0.757848, 1.24375, 2.05356, 3.40322", \
            "0.0426865, 0.292154, 0.467641, 0.757848, 1.24374, 2.05357, 3.40326", \
            "0.04712, 0.292154, 0.467645, 0.757848, 1.24375, 2.05357, 3.40325", \
            "0.0491068, 0.297151, 0.467755, 0.757845, 1.24374, 2.05354, 3.40321", \
            "0.0575242, 0.297408, 0.473234, 0.761775, 1.24374, 2.05356, 3.40325", \
            "0.074581, 0.298453, 0.472597, 0.762998, 1.24939, 2.05369, 3.40328", \
            "0.101226, 0.30631, 0.47571, 0.763955, 1.249, 2.05896, 3.40932" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070809, 0.264907, 0.345731, 0.47894, 0.702075, 1.07386, 1.69469", \
            "0.100605, 0.293324, 0.374381, 0.50789, 0.731296, 1.10358, 1.72384", \
            "0.132275, 0.319768, 0.400999, 0.534599, 0.758034, 1.13029, 1.7505", \
            "0.182241, 0.366727, 0.448204, 0.581964, 0.805518, 1.1779, 1.79858", \
            "0.254505, 0.434833, 0.517296, 0.651532, 0.875033, 1.2474, 1.86804", \
            "0.357684, 0.525155, 0.608059, 0.742659, 0.966966, 1.33941, 1.9596", \
            "0.467178, 0.642111, 0.727087, 0.862206, 1.08628, 1.45893, 2.07984" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039081, 0.188393, 0.295789, 0.475128, 0.776291, 1.27854, 2.11573", \
            "0.0391778, 0.188362, 0.295784, 0.475148, 0.776398, 1.27865, 2.11586", \
            "0.0397101, 0.188374, 0.29577, 0.47513, 0.776399, 1.27873, 2.11593", \
            "0.0440567, 0.189354, 0.296051, 0.475185, 0.776406, 1.27874, 2.11592", \
            "0.0527245, 0.193918, 0.299174, 0.476815, 0.776921, 1.27871, 2.116", \
            "0.0689554, 0.201794, 0.304198, 0.480368, 0.779657, 1.28056, 2.11647", \
            "0.0948388, 0.220542, 0.316672, 0.48733, 0.783809, 1.28393, 2.11932" \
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
            "0.06055, 0.246856, 0.374731, 0.585715, 0.938781, 1.52689, 2.50789", \
            "0.0904775, 0.277897, 0.406066, 0.617477, 0.970952, 1.55952, 2.53978", \
            "0.113777, 0.305279, 0.433576, 0.645098, 0.998666, 1.5874, 2.56804", \
            "0.146193, 0.358852, 0.487424, 0.699151, 1.05288, 1.64173, 2.62253", \
            "0.185007, 0.461054, 0.594065, 0.806391, 1.1605, 1.7496, 2.73035", \
            "0.221785, 0.573923, 0.701063, 0.911629, 1.26437, 1.85256, 2.83305", \
            "0.245927, 0.722902, 0.849067, 1.05888, 1.41105, 1.99859, 2.9785" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0405874, 0.29215, 0.467644, 0.757844, 1.24374, 2.05352, 3.40317", \
            "0.0407342, 0.292152, 0.467646, 0.757838, 1.24373, 2.05355, 3.40325", \
            "0.0418799, 0.292149, 0.467649, 0.757848, 1.24374, 2.05357, 3.40322", \
            "0.0470607, 0.292237, 0.46765, 0.757856, 1.24375, 2.05357, 3.40323", \
            "0.0588402, 0.292952, 0.467937, 0.757918, 1.24376, 2.05358, 3.40327", \
            "0.078751, 0.296004, 0.469327, 0.758719, 1.24406, 2.05362, 3.40321", \
            "0.108546, 0.307315, 0.474412, 0.761428, 1.24551, 2.0544, 3.40338" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0765259, 0.259172, 0.340212, 0.473542, 0.696688, 1.06847, 1.68912", \
            "0.107775, 0.287111, 0.36835, 0.501985, 0.725401, 1.09753, 1.71758", \
            "0.137846, 0.316979, 0.398357, 0.532098, 0.755569, 1.12776, 1.74761", \
            "0.187622, 0.368753, 0.450243, 0.584077, 0.807671, 1.18007, 1.80068", \
            "0.262129, 0.439575, 0.522458, 0.656811, 0.880244, 1.25255, 1.87311", \
            "0.369759, 0.531331, 0.61379, 0.748573, 0.973703, 1.34652, 1.96668", \
            "0.475255, 0.649264, 0.732821, 0.867223, 1.09136, 1.46468, 2.08705" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390816, 0.188262, 0.29569, 0.475017, 0.776216, 1.27852, 2.11567", \
            "0.0391914, 0.188295, 0.295736, 0.475114, 0.776332, 1.27857, 2.11579", \
            "0.0397137, 0.188332, 0.295749, 0.47512, 0.77637, 1.27868, 2.11582", \
            "0.0455723, 0.189513, 0.2961, 0.475165, 0.77638, 1.2787, 2.11586", \
            "0.0566517, 0.195398, 0.300481, 0.477805, 0.777138, 1.27867, 2.11598", \
            "0.0756881, 0.202271, 0.305007, 0.482231, 0.781665, 1.28193, 2.11672", \
            "0.104201, 0.221113, 0.316261, 0.487603, 0.785138, 1.28664, 2.12149" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00443769, 0.00445857, 0.00456541, 0.00420754, 0.00437809, 0.00660899, 0.00191898", \
            "0.00426862, 0.00439245, 0.00440685, 0.00440406, 0.00437507, 0.00518972, 0.003695", \
            "0.00419366, 0.00435295, 0.00437073, 0.0043523, 0.00434726, 0.0043702, 0.00429461", \
            "0.00417657, 0.00433605, 0.00436549, 0.00439171, 0.00440156, 0.00439813, 0.00430675", \
            "0.00430008, 0.00441716, 0.00445476, 0.00448209, 0.00450729, 0.00451274, 0.0044987", \
            "0.00477952, 0.00474238, 0.00476419, 0.00478843, 0.00481129, 0.00482252, 0.00482855", \
            "0.00608648, 0.00568475, 0.00563262, 0.0056034, 0.0055866, 0.00557321, 0.00549241" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00425217, 0.00438507, 0.00440616, 0.00435981, 0.00435823, 0.0041715, 0.00331287", \
            "0.00406815, 0.00427141, 0.00428289, 0.00428555, 0.00423842, 0.00396654, 0.00359185", \
            "0.0040126, 0.0042375, 0.00426088, 0.00424259, 0.00425214, 0.00428395, 0.0042449", \
            "0.00400716, 0.00420583, 0.00423885, 0.00426725, 0.00428225, 0.00429348, 0.00430771", \
            "0.00414936, 0.0042506, 0.00428429, 0.00430646, 0.00432764, 0.0043359, 0.00435345", \
            "0.0046603, 0.00456084, 0.00455711, 0.00455614, 0.00455677, 0.00455479, 0.00455267", \
            "0.00598642, 0.00557945, 0.00548154, 0.00539492, 0.00531911, 0.00525623, 0.00514215" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00398491, 0.00417618, 0.00430892, 0.0039412, 0.00414778, 0.00538955, 0.00348822", \
            "0.00383432, 0.00404855, 0.00409372, 0.0041152, 0.00404641, 0.00482013, 0.00372723", \
            "0.00379126, 0.00399748, 0.00403672, 0.00405892, 0.00407413, 0.00408633, 0.00401492", \
            "0.00380611, 0.00398637, 0.00403024, 0.00407238, 0.00410024, 0.00410484, 0.00407393", \
            "0.00396072, 0.00408115, 0.00412331, 0.00416152, 0.0041985, 0.00422156, 0.00424146", \
            "0.00446025, 0.00442866, 0.00444872, 0.00447411, 0.00450194, 0.00452351, 0.00453319", \
            "0.00576574, 0.00540895, 0.00535379, 0.00531895, 0.00529918, 0.00528781, 0.00523139" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0040532, 0.00421482, 0.00425131, 0.00419765, 0.00419941, 0.00448645, 0.00319413", \
            "0.00389833, 0.00411574, 0.00414196, 0.00415228, 0.00413538, 0.00404753, 0.00324402", \
            "0.00385966, 0.00409553, 0.00413252, 0.00412995, 0.00414984, 0.00418533, 0.00414477", \
            "0.00387296, 0.00409321, 0.0041386, 0.00418031, 0.004208, 0.00423052, 0.00424097", \
            "0.00402479, 0.00418418, 0.00423434, 0.00427437, 0.00431164, 0.0043337, 0.00436051", \
            "0.00452972, 0.00452359, 0.0045508, 0.00458016, 0.00460881, 0.00463131, 0.0046505", \
            "0.00583548, 0.00550979, 0.0054577, 0.00542132, 0.00539573, 0.0053783, 0.00531904" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00455359;
      rise_capacitance : 0.00454045;
      rise_capacitance_range (0.00434142, 0.00477006);
      fall_capacitance : 0.00456672;
      fall_capacitance_range (0.00420625, 0.00474815);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00465312;
      rise_capacitance : 0.00467924;
      rise_capacitance_range (0.00436337, 0.00499799);
      fall_capacitance : 0.004627;
      fall_capacitance_range (0.00410617, 0.0049346);
    }
  }
}
