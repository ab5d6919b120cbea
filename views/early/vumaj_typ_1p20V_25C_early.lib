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
  cell (XOR2_X1) {
    area : 14.5152;
    cell_leakage_power : 123.32;
    leakage_power () {
      value : 166.04;
      when : "!A&!B";
    }
    leakage_power () {
      value : 129.606;
      when : "!A&B";
    }
    leakage_power () {
      value : 103.667;
      when : "A&!B";
    }
    leakage_power () {
      value : 93.9684;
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
            "0.0461264, 0.192303, 0.292448, 0.457751, 0.734399, 1.19548, 1.96426", \
            "0.0702405, 0.218693, 0.319334, 0.485161, 0.762294, 1.2237, 1.99205", \
            "0.0857566, 0.242883, 0.34371, 0.509742, 0.787052, 1.24864, 2.0174", \
            "0.105945, 0.29133, 0.392404, 0.558679, 0.83624, 1.29804, 2.06704", \
            "0.129593, 0.358195, 0.457866, 0.622458, 0.898958, 1.35975, 2.12795", \
            "0.156956, 0.426484, 0.526231, 0.691289, 0.967141, 1.4276, 2.19593", \
            "0.185878, 0.520592, 0.619811, 0.784653, 1.06098, 1.52158, 2.28864" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336195, 0.234047, 0.373517, 0.604186, 0.990401, 1.63402, 2.70681", \
            "0.039314, 0.234051, 0.373532, 0.604176, 0.990394, 1.63403, 2.70683", \
            "0.0390302, 0.234343, 0.373532, 0.604184, 0.990379, 1.63407, 2.70682", \
            "0.0407922, 0.238877, 0.376843, 0.604186, 0.990407, 1.63402, 2.70684", \
            "0.0471341, 0.237302, 0.377344, 0.608778, 0.991367, 1.63403, 2.70687", \
            "0.05908, 0.238472, 0.376987, 0.607172, 0.994249, 1.63895, 2.70689", \
            "0.0773405, 0.244157, 0.37938, 0.608656, 0.993964, 1.63754, 2.71116" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0385545, 0.14855, 0.194909, 0.260888, 0.371478, 0.555497, 0.864119", \
            "0.0678568, 0.179242, 0.219858, 0.286168, 0.396951, 0.581581, 0.888816", \
            "0.0892151, 0.201582, 0.242204, 0.308551, 0.419371, 0.604049, 0.911786", \
            "0.11946, 0.235328, 0.276635, 0.343272, 0.454053, 0.638643, 0.946559", \
            "0.16086, 0.282374, 0.324173, 0.391156, 0.502463, 0.687143, 0.994708", \
            "0.217109, 0.34768, 0.39097, 0.458553, 0.569783, 0.754639, 1.06265", \
            "0.293955, 0.434181, 0.481681, 0.55237, 0.665711, 0.851592, 1.15962" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238877, 0.0978691, 0.150621, 0.239377, 0.389317, 0.639701, 1.05705", \
            "0.0242867, 0.0978506, 0.150615, 0.239389, 0.389244, 0.639628, 1.05703", \
            "0.0264311, 0.0983777, 0.150794, 0.239469, 0.389331, 0.639703, 1.05713", \
            "0.0306073, 0.10126, 0.152866, 0.240555, 0.389644, 0.639662, 1.05713", \
            "0.0381865, 0.105594, 0.155913, 0.242826, 0.391375, 0.640749, 1.05733", \
            "0.0504753, 0.115203, 0.162633, 0.246794, 0.393679, 0.642817, 1.05898", \
            "0.068835, 0.135574, 0.179933, 0.259875, 0.402692, 0.64807, 1.06226" \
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
            "0.0506275, 0.196347, 0.296496, 0.461768, 0.738432, 1.1994, 1.96826", \
            "0.0763857, 0.223304, 0.32375, 0.489434, 0.766462, 1.22778, 1.99608", \
            "0.0943817, 0.247922, 0.348486, 0.514282, 0.79141, 1.25286, 2.02152", \
            "0.118682, 0.296484, 0.396831, 0.562503, 0.839577, 1.30106, 2.07008", \
            "0.148537, 0.341111, 0.441259, 0.606762, 0.883743, 1.34521, 2.11421", \
            "0.185007, 0.401762, 0.501513, 0.666726, 0.943444, 1.4047, 2.17352", \
            "0.228476, 0.483514, 0.582876, 0.747814, 1.02419, 1.48511, 2.25357" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337101, 0.234053, 0.373531, 0.604169, 0.990365, 1.63406, 2.70676", \
            "0.03409, 0.234051, 0.373532, 0.604192, 0.99038, 1.63402, 2.70684", \
            "0.0354351, 0.234053, 0.373527, 0.604193, 0.990398, 1.63406, 2.70685", \
            "0.0395953, 0.234254, 0.373607, 0.604187, 0.990389, 1.63404, 2.70681", \
            "0.0482986, 0.23486, 0.374002, 0.604422, 0.990466, 1.63406, 2.70678", \
            "0.0625131, 0.237193, 0.375196, 0.605071, 0.990895, 1.63422, 2.70686", \
            "0.0833519, 0.246485, 0.379702, 0.607983, 0.992512, 1.63506, 2.70726" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0413809, 0.151073, 0.193302, 0.259475, 0.370091, 0.554158, 0.862737", \
            "0.0695947, 0.180271, 0.22094, 0.287364, 0.398186, 0.582653, 0.889661", \
            "0.090746, 0.206652, 0.247397, 0.313864, 0.424756, 0.609465, 0.917116", \
            "0.121452, 0.244416, 0.286276, 0.352984, 0.463836, 0.648525, 0.956359", \
            "0.163174, 0.294657, 0.336464, 0.403875, 0.516169, 0.70116, 1.00881", \
            "0.220424, 0.364041, 0.406708, 0.47401, 0.585525, 0.771171, 1.08062", \
            "0.300768, 0.45912, 0.505605, 0.575077, 0.687671, 0.873511, 1.18202" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238719, 0.0976919, 0.150499, 0.239353, 0.38929, 0.639638, 1.05703", \
            "0.0241398, 0.0977004, 0.150533, 0.239375, 0.389261, 0.639602, 1.05701", \
            "0.0272391, 0.0982913, 0.15075, 0.239413, 0.3893, 0.639636, 1.0571", \
            "0.0326118, 0.102374, 0.153775, 0.241136, 0.389711, 0.639702, 1.05709", \
            "0.0418246, 0.106235, 0.156806, 0.244584, 0.393047, 0.641973, 1.05754", \
            "0.0556384, 0.115904, 0.162753, 0.247065, 0.394994, 0.645128, 1.06101", \
            "0.0766054, 0.138118, 0.180145, 0.259225, 0.402173, 0.648579, 1.06425" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00608219, 0.00608267, 0.0061737, 0.00544113, 0.00598854, 0.00904613, 0.00301898", \
            "0.00575046, 0.00593753, 0.00595522, 0.00593203, 0.00587296, 0.00600277, 0.00533748", \
            "0.00570389, 0.00590298, 0.00593611, 0.00594904, 0.00595361, 0.00588654, 0.00581049", \
            "0.00584023, 0.00597539, 0.0060203, 0.0060642, 0.00608485, 0.00612168, 0.0062111", \
            "0.0064354, 0.00638165, 0.00640503, 0.00643094, 0.00646336, 0.00649083, 0.00640764", \
            "0.00807996, 0.00759839, 0.00753212, 0.00748694, 0.00746388, 0.00745248, 0.00744694", \
            "0.011849, 0.0106735, 0.0103924, 0.010144, 0.00993323, 0.0097681, 0.00956267" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00535731, 0.00541606, 0.00544098, 0.00537446, 0.00535165, 0.00670394, 0.00746254", \
            "0.00510463, 0.00527949, 0.00526448, 0.00528416, 0.005162, 0.00539568, 0.00466526", \
            "0.0050815, 0.00526113, 0.00527335, 0.00526301, 0.00527347, 0.00530211, 0.00534847", \
            "0.00524367, 0.00532943, 0.00534456, 0.00535878, 0.00535697, 0.00536028, 0.00532877", \
            "0.00587634, 0.00573966, 0.00572472, 0.0057041, 0.00568991, 0.00567012, 0.00565193", \
            "0.00754032, 0.00701284, 0.00689643, 0.00678949, 0.00669661, 0.00661655, 0.00656037", \
            "0.0112987, 0.0101921, 0.00986556, 0.00954347, 0.00924053, 0.00897555, 0.00868471" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00543496, 0.00571159, 0.005832, 0.00530947, 0.00567949, 0.00980181, 0.00381294", \
            "0.00519159, 0.00545389, 0.00550878, 0.00553114, 0.0055269, 0.00559715, 0.00513794", \
            "0.0051875, 0.00542367, 0.00548185, 0.0055308, 0.00556033, 0.00553966, 0.0055207", \
            "0.00536231, 0.00551818, 0.00557355, 0.00563358, 0.00568468, 0.00572578, 0.00583561", \
            "0.00598266, 0.00595051, 0.00597617, 0.00600884, 0.00605166, 0.00609305, 0.00607338", \
            "0.00763385, 0.0072098, 0.00714197, 0.00709508, 0.00707174, 0.00706277, 0.00705927", \
            "0.0113878, 0.0103803, 0.0101001, 0.00984395, 0.00962479, 0.00945428, 0.00928914" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00511665, 0.00528669, 0.00535116, 0.00527585, 0.00528581, 0.00631972, 0.00723454", \
            "0.0049377, 0.00517289, 0.00518606, 0.00522769, 0.00512688, 0.00534416, 0.00454623", \
            "0.00496595, 0.00519527, 0.00523443, 0.00524703, 0.0052762, 0.00532524, 0.0053252", \
            "0.00516075, 0.00532788, 0.00537029, 0.00541228, 0.00543816, 0.00545476, 0.0054802", \
            "0.00579026, 0.00578094, 0.00580433, 0.00582315, 0.00584574, 0.00585349, 0.00584869", \
            "0.00743229, 0.00702402, 0.00696353, 0.00691542, 0.0068788, 0.0068514, 0.00684114", \
            "0.0111754, 0.0101323, 0.00986779, 0.00962346, 0.00940728, 0.00922701, 0.00903421" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00477806;
      rise_capacitance : 0.00476203;
      rise_capacitance_range (0.00439731, 0.00514155);
      fall_capacitance : 0.0047941;
      fall_capacitance_range (0.00428284, 0.00515708);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00512312;
      rise_capacitance : 0.00515526;
      rise_capacitance_range (0.00467572, 0.00566894);
      fall_capacitance : 0.00509099;
      fall_capacitance_range (0.00437544, 0.00557178);
    }
  }
}
