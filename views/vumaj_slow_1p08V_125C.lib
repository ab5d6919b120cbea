/* vumaj_slow_1p08V_125C: written by vumaj/liberty.py from build/char, the slowest side state; do not edit */

library (vumaj_slow_1p08V_125C) {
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
  operating_conditions (vumaj_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : vumaj_slow_1p08V_125C;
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
            "0.149327, 0.290817, 0.38103, 0.529125, 0.7765, 1.18855, 1.87494", \
            "0.177577, 0.318837, 0.409132, 0.557434, 0.804941, 1.21678, 1.9027", \
            "0.208364, 0.349346, 0.439689, 0.58808, 0.835718, 1.24778, 1.93388", \
            "0.268945, 0.410537, 0.50089, 0.649337, 0.897027, 1.30908, 1.99513", \
            "0.359912, 0.506961, 0.597695, 0.746056, 0.993741, 1.40588, 2.09235", \
            "0.485684, 0.644035, 0.734472, 0.883371, 1.13186, 1.54384, 2.23015", \
            "0.655812, 0.838885, 0.929184, 1.07728, 1.32519, 1.73805, 2.42507" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0392195, 0.213932, 0.340783, 0.551389, 0.904315, 1.49246, 2.47298", \
            "0.0391462, 0.213811, 0.340642, 0.551246, 0.904183, 1.49244, 2.47283", \
            "0.0392515, 0.213788, 0.340603, 0.551188, 0.904112, 1.49245, 2.47302", \
            "0.0438604, 0.21396, 0.340612, 0.551161, 0.904075, 1.49241, 2.47301", \
            "0.0532026, 0.218766, 0.342614, 0.552115, 0.904262, 1.49247, 2.47307", \
            "0.0729657, 0.227695, 0.348367, 0.55572, 0.907183, 1.4941, 2.47333", \
            "0.101929, 0.249987, 0.362306, 0.562412, 0.910914, 1.49802, 2.47673" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157169, 0.288824, 0.367915, 0.497095, 0.712521, 1.07073, 1.66831", \
            "0.183357, 0.31482, 0.393972, 0.523329, 0.738891, 1.09732, 1.69406", \
            "0.212403, 0.343705, 0.422908, 0.55233, 0.767985, 1.12662, 1.72369", \
            "0.268329, 0.40083, 0.480095, 0.609586, 0.825312, 1.18401, 1.78125", \
            "0.347444, 0.486467, 0.56686, 0.696419, 0.91209, 1.27081, 1.86815", \
            "0.448538, 0.598849, 0.679019, 0.809401, 1.0267, 1.38566, 1.98277", \
            "0.568983, 0.742456, 0.823497, 0.95332, 1.16953, 1.52937, 2.12866" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0416179, 0.183353, 0.285621, 0.457673, 0.74694, 1.22936, 2.03398", \
            "0.0415431, 0.183351, 0.285466, 0.457495, 0.746785, 1.22939, 2.03355", \
            "0.04168, 0.183382, 0.285436, 0.457443, 0.746714, 1.2293, 2.03372", \
            "0.0469608, 0.184668, 0.285559, 0.457471, 0.746697, 1.22928, 2.03373", \
            "0.0540359, 0.194053, 0.292192, 0.459964, 0.747141, 1.22938, 2.0337", \
            "0.0730086, 0.205473, 0.301112, 0.468092, 0.752924, 1.23244, 2.03439", \
            "0.101211, 0.230343, 0.319861, 0.478264, 0.759139, 1.23953, 2.04018" \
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
            "0.1438, 0.285046, 0.375212, 0.523284, 0.770613, 1.18266, 1.86905", \
            "0.177129, 0.317478, 0.40739, 0.555326, 0.802519, 1.21417, 1.90088", \
            "0.208295, 0.348539, 0.438504, 0.586514, 0.833808, 1.2456, 1.9316", \
            "0.26556, 0.406735, 0.496758, 0.644833, 0.892132, 1.30385, 1.98964", \
            "0.353197, 0.500178, 0.590486, 0.73856, 0.985892, 1.39768, 2.08374", \
            "0.47772, 0.634452, 0.724907, 0.87341, 1.12127, 1.53326, 2.2195", \
            "0.655853, 0.834562, 0.925485, 1.07387, 1.32154, 1.7337, 2.42" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383633, 0.213868, 0.340724, 0.551318, 0.904229, 1.49236, 2.47292", \
            "0.0383356, 0.213785, 0.340609, 0.551202, 0.904112, 1.49247, 2.47294", \
            "0.0384141, 0.213779, 0.340579, 0.551174, 0.90408, 1.49239, 2.47285", \
            "0.0410766, 0.213962, 0.340648, 0.551194, 0.904086, 1.49239, 2.47307", \
            "0.0493565, 0.216264, 0.341844, 0.551748, 0.90427, 1.49247, 2.47307", \
            "0.0660629, 0.22237, 0.345041, 0.553845, 0.905786, 1.49336, 2.47329", \
            "0.093889, 0.239456, 0.354953, 0.558548, 0.908936, 1.49588, 2.47516" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.155948, 0.287885, 0.367051, 0.496313, 0.711851, 1.07003, 1.66787", \
            "0.183471, 0.315525, 0.394841, 0.524381, 0.740172, 1.09887, 1.69582", \
            "0.209675, 0.341694, 0.421055, 0.550656, 0.766511, 1.12539, 1.72282", \
            "0.257683, 0.391327, 0.470822, 0.600516, 0.816435, 1.17534, 1.77279", \
            "0.329092, 0.468737, 0.549005, 0.679007, 0.895019, 1.25401, 1.85158", \
            "0.424627, 0.575179, 0.655782, 0.786082, 1.00277, 1.36201, 1.95939", \
            "0.542088, 0.71416, 0.796419, 0.92698, 1.14327, 1.5026, 2.10075" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393952, 0.182695, 0.28554, 0.45759, 0.74687, 1.22935, 2.03363", \
            "0.0393868, 0.182622, 0.285426, 0.457449, 0.746717, 1.22923, 2.03349", \
            "0.0395394, 0.182646, 0.285434, 0.457452, 0.746695, 1.22928, 2.03372", \
            "0.0426705, 0.18333, 0.285786, 0.457604, 0.746775, 1.22931, 2.03373", \
            "0.0510325, 0.187727, 0.288734, 0.459347, 0.747529, 1.22956, 2.03391", \
            "0.0678549, 0.196723, 0.293875, 0.46309, 0.750588, 1.23182, 2.03489", \
            "0.0948675, 0.217989, 0.308418, 0.470206, 0.754616, 1.23568, 2.03825" \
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
            "0.131884, 0.272298, 0.362084, 0.509765, 0.756693, 1.1683, 1.85441", \
            "0.161497, 0.301777, 0.391713, 0.539657, 0.786823, 1.19839, 1.88385", \
            "0.192921, 0.332993, 0.423007, 0.571051, 0.818327, 1.2299, 1.91536", \
            "0.250699, 0.392141, 0.482138, 0.630249, 0.877608, 1.28943, 1.97537", \
            "0.334424, 0.481805, 0.572376, 0.720269, 0.967515, 1.37929, 2.06536", \
            "0.448621, 0.608805, 0.698852, 0.84728, 1.09543, 1.50683, 2.19263", \
            "0.601967, 0.790125, 0.880348, 1.028, 1.27529, 1.68747, 2.3739" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0409777, 0.212939, 0.339589, 0.55018, 0.903094, 1.49128, 2.47174", \
            "0.0410483, 0.212965, 0.339586, 0.550171, 0.903113, 1.49147, 2.47212", \
            "0.0417037, 0.213006, 0.339593, 0.550173, 0.903103, 1.49148, 2.47212", \
            "0.0492507, 0.213626, 0.339614, 0.550165, 0.903123, 1.49149, 2.4721", \
            "0.0653918, 0.218567, 0.342189, 0.551274, 0.903149, 1.49147, 2.47212", \
            "0.0908167, 0.227331, 0.347291, 0.554772, 0.906136, 1.49301, 2.47215", \
            "0.127173, 0.250625, 0.360184, 0.560459, 0.909904, 1.49669, 2.47538" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14106, 0.274671, 0.353805, 0.482718, 0.697838, 1.05548, 1.65284", \
            "0.168297, 0.301755, 0.38101, 0.510161, 0.725451, 1.08362, 1.68008", \
            "0.197802, 0.331262, 0.410594, 0.539829, 0.755197, 1.11352, 1.71002", \
            "0.250809, 0.385873, 0.46531, 0.594625, 0.810114, 1.16861, 1.76566", \
            "0.323361, 0.465696, 0.546719, 0.676388, 0.89178, 1.2503, 1.84746", \
            "0.414534, 0.571333, 0.652637, 0.783144, 1.00033, 1.35931, 1.95623", \
            "0.522214, 0.708551, 0.792535, 0.923173, 1.13922, 1.49886, 2.09814" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0423839, 0.183485, 0.285032, 0.45631, 0.74557, 1.22814, 2.03257", \
            "0.0425491, 0.183522, 0.285053, 0.456295, 0.745582, 1.22818, 2.03232", \
            "0.043114, 0.183607, 0.285082, 0.456302, 0.745566, 1.22822, 2.03265", \
            "0.0500165, 0.184773, 0.285531, 0.456351, 0.745592, 1.22819, 2.03263", \
            "0.06463, 0.192347, 0.290661, 0.459043, 0.746071, 1.22821, 2.03269", \
            "0.0884168, 0.203264, 0.298046, 0.465184, 0.751108, 1.23147, 2.03338", \
            "0.122749, 0.229028, 0.314469, 0.47317, 0.755603, 1.23703, 2.03868" \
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
            "0.104937, 0.287321, 0.413975, 0.623975, 0.97627, 1.56459, 2.54605", \
            "0.139252, 0.323471, 0.450388, 0.660612, 1.01299, 1.60078, 2.57988", \
            "0.172291, 0.357508, 0.484666, 0.694979, 1.04727, 1.63488, 2.61366", \
            "0.226617, 0.412257, 0.539692, 0.750223, 1.10278, 1.69067, 2.67101", \
            "0.305527, 0.492953, 0.620233, 0.830888, 1.18352, 1.77138, 2.75151", \
            "0.413489, 0.608105, 0.77506, 1.01124, 1.36773, 1.95785, 2.9395", \
            "0.558223, 0.799507, 1.03961, 1.35256, 1.77809, 2.38485, 3.3684" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04626, 0.298696, 0.474345, 0.764713, 1.25077, 2.0608, 3.41062", \
            "0.046432, 0.298698, 0.474338, 0.7647, 1.25079, 2.0608, 3.41067", \
            "0.0536551, 0.298704, 0.474351, 0.764719, 1.2508, 2.06076, 3.41064", \
            "0.0759565, 0.29881, 0.474395, 0.764739, 1.2508, 2.06081, 3.41069", \
            "0.118942, 0.33463, 0.487824, 0.764348, 1.25086, 2.06085, 3.41063", \
            "0.195395, 0.443409, 0.58215, 0.820898, 1.26415, 2.06048, 3.41075", \
            "0.322221, 0.641935, 0.798796, 1.03376, 1.41599, 2.12618, 3.4119" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135746, 0.292545, 0.443273, 0.691661, 1.10707, 1.7994, 2.95284", \
            "0.163568, 0.323604, 0.474662, 0.72346, 1.13916, 1.83119, 2.98367", \
            "0.189489, 0.355133, 0.506283, 0.755194, 1.17103, 1.86328, 3.01627", \
            "0.23317, 0.419363, 0.570356, 0.81924, 1.23512, 1.9275, 3.08078", \
            "0.294851, 0.550508, 0.700484, 0.948683, 1.3642, 2.05642, 3.20972", \
            "0.37358, 0.777638, 0.960339, 1.21077, 1.62435, 2.31535, 3.46797", \
            "0.508127, 1.10117, 1.36363, 1.70455, 2.15182, 2.83811, 3.98752" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0604422, 0.347684, 0.546839, 0.87585, 1.42633, 2.3433, 3.87112", \
            "0.0615024, 0.347692, 0.546834, 0.875841, 1.42633, 2.34332, 3.87113", \
            "0.0729933, 0.347692, 0.546844, 0.875845, 1.42632, 2.34331, 3.87109", \
            "0.104001, 0.349063, 0.546844, 0.875848, 1.42633, 2.34332, 3.87113", \
            "0.154543, 0.384429, 0.558395, 0.875881, 1.42634, 2.34333, 3.87114", \
            "0.231984, 0.518155, 0.655653, 0.922838, 1.43159, 2.34332, 3.8711", \
            "0.349505, 0.768215, 0.935867, 1.16085, 1.57318, 2.37993, 3.87118" \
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
            "0.092038, 0.279199, 0.406722, 0.617342, 0.970091, 1.5587, 2.54038", \
            "0.126619, 0.313889, 0.441739, 0.652736, 1.00562, 1.59355, 2.5727", \
            "0.158839, 0.345813, 0.473799, 0.684944, 1.03803, 1.62622, 2.60523", \
            "0.209156, 0.395894, 0.523878, 0.735094, 1.08836, 1.67684, 2.65743", \
            "0.280469, 0.469359, 0.597009, 0.808029, 1.16122, 1.74968, 2.73061", \
            "0.376273, 0.614221, 0.783738, 1.0183, 1.37441, 1.96432, 2.94581", \
            "0.502891, 0.815901, 1.0523, 1.36246, 1.78597, 2.39172, 3.37501" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0454302, 0.298417, 0.474083, 0.764468, 1.25056, 2.06056, 3.41043", \
            "0.0472125, 0.298419, 0.474088, 0.764464, 1.25055, 2.06057, 3.41046", \
            "0.0570872, 0.298422, 0.47408, 0.764464, 1.25056, 2.06055, 3.41043", \
            "0.0790447, 0.302883, 0.474151, 0.764457, 1.25057, 2.06057, 3.41046", \
            "0.121579, 0.339039, 0.493322, 0.768112, 1.25057, 2.06059, 3.41048", \
            "0.196536, 0.446865, 0.585887, 0.826134, 1.27038, 2.06068, 3.41047", \
            "0.317487, 0.644821, 0.802172, 1.03751, 1.42099, 2.13235, 3.41887" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.129614, 0.297969, 0.448689, 0.697074, 1.1125, 1.8048, 2.95823", \
            "0.157298, 0.33034, 0.481317, 0.730072, 1.1458, 1.83797, 2.99155", \
            "0.186875, 0.361005, 0.512108, 0.760979, 1.1768, 1.8691, 3.02225", \
            "0.235466, 0.422451, 0.573741, 0.822781, 1.23876, 1.9312, 3.0846", \
            "0.300409, 0.545525, 0.697282, 0.946606, 1.36281, 2.05545, 3.20904", \
            "0.381018, 0.760732, 0.939158, 1.19407, 1.61077, 2.30372, 3.45752", \
            "0.530461, 1.08656, 1.33033, 1.65561, 2.10622, 2.80037, 3.95462" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0604416, 0.347693, 0.546842, 0.875845, 1.42632, 2.34331, 3.87113", \
            "0.0605188, 0.347688, 0.546836, 0.875851, 1.42632, 2.3433, 3.8711", \
            "0.0670455, 0.347693, 0.546844, 0.875855, 1.42634, 2.34331, 3.87109", \
            "0.0890896, 0.348602, 0.546845, 0.875851, 1.42634, 2.34333, 3.87114", \
            "0.131843, 0.373552, 0.555263, 0.875872, 1.42634, 2.34333, 3.87114", \
            "0.204452, 0.473185, 0.626554, 0.910768, 1.43095, 2.34334, 3.87112", \
            "0.314572, 0.674969, 0.841052, 1.08932, 1.53654, 2.37271, 3.87114" \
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
