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
            "0.0734586, 0.214815, 0.313621, 0.477841, 0.753882, 1.21504, 1.98339", \
            "0.103804, 0.248082, 0.347456, 0.51192, 0.787826, 1.2473, 2.01201", \
            "0.127702, 0.272389, 0.372082, 0.536856, 0.812945, 1.2735, 2.04244", \
            "0.163353, 0.307723, 0.407698, 0.572744, 0.849016, 1.30967, 2.07772", \
            "0.212266, 0.374452, 0.488611, 0.656818, 0.934738, 1.39685, 2.16611", \
            "0.276116, 0.491476, 0.638929, 0.841298, 1.13166, 1.59444, 2.36407", \
            "0.358027, 0.645679, 0.846127, 1.11298, 1.47747, 1.98763, 2.76032" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0395842, 0.240495, 0.38009, 0.610877, 0.997209, 1.64101, 2.71388", \
            "0.0398857, 0.240499, 0.380093, 0.610871, 0.997215, 1.64103, 2.71398", \
            "0.0511645, 0.240533, 0.380111, 0.610892, 0.997213, 1.64105, 2.71393", \
            "0.0729537, 0.246037, 0.379322, 0.610932, 0.99725, 1.64106, 2.71394", \
            "0.111339, 0.293858, 0.409117, 0.618187, 0.996383, 1.6411, 2.71401", \
            "0.173217, 0.393225, 0.512324, 0.698424, 1.03544, 1.64319, 2.71376", \
            "0.269354, 0.557795, 0.699882, 0.906423, 1.22227, 1.7613, 2.74742" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0873954, 0.154545, 0.223194, 0.346168, 0.551923, 0.895072, 1.46674", \
            "0.111698, 0.179345, 0.254103, 0.377391, 0.583365, 0.926188, 1.49694", \
            "0.132119, 0.210197, 0.285026, 0.408332, 0.614369, 0.957367, 1.52857", \
            "0.162198, 0.273246, 0.347756, 0.470833, 0.67677, 1.01978, 1.59118", \
            "0.203325, 0.377036, 0.471034, 0.597395, 0.80263, 1.14521, 1.71645", \
            "0.25738, 0.519671, 0.653968, 0.828459, 1.0568, 1.39769, 1.96773", \
            "0.324375, 0.711485, 0.901877, 1.15211, 1.47855, 1.89909, 2.4744" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312377, 0.17403, 0.27328, 0.437338, 0.711898, 1.16942, 1.93171", \
            "0.0403266, 0.174024, 0.273292, 0.437342, 0.711948, 1.16946, 1.93179", \
            "0.0559216, 0.175545, 0.273298, 0.437345, 0.711913, 1.16945, 1.93183", \
            "0.0812214, 0.195899, 0.281144, 0.437535, 0.711951, 1.1694, 1.93179", \
            "0.120648, 0.265076, 0.333848, 0.465206, 0.716244, 1.16943, 1.93183", \
            "0.181643, 0.388638, 0.474697, 0.590529, 0.794162, 1.19263, 1.93185", \
            "0.278262, 0.578514, 0.702079, 0.860863, 1.07099, 1.38943, 2.01711" \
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
            "0.0650542, 0.211653, 0.311634, 0.476782, 0.753466, 1.21501, 1.98353", \
            "0.0958067, 0.242323, 0.342713, 0.508262, 0.785074, 1.24583, 2.01101", \
            "0.118296, 0.264396, 0.364842, 0.53052, 0.807546, 1.26899, 2.03807", \
            "0.150722, 0.296846, 0.397659, 0.56364, 0.840919, 1.3025, 2.07132", \
            "0.194162, 0.382071, 0.494714, 0.662274, 0.939865, 1.40166, 2.17066", \
            "0.2488, 0.502651, 0.647737, 0.848243, 1.13733, 1.59975, 2.36903", \
            "0.314353, 0.663094, 0.859603, 1.12332, 1.48541, 1.99374, 2.76584" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393605, 0.240384, 0.379985, 0.61079, 0.997109, 1.64095, 2.71388", \
            "0.0434992, 0.240388, 0.379994, 0.61079, 0.997138, 1.64096, 2.71381", \
            "0.0548852, 0.24059, 0.379991, 0.610773, 0.997142, 1.64096, 2.71389", \
            "0.0766645, 0.25141, 0.382937, 0.610796, 0.997117, 1.64095, 2.71381", \
            "0.114705, 0.297685, 0.414139, 0.624123, 0.997952, 1.64096, 2.71392", \
            "0.174513, 0.397094, 0.516243, 0.703043, 1.0412, 1.64976, 2.71392", \
            "0.265098, 0.56069, 0.703422, 0.910297, 1.22623, 1.7669, 2.75383" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0850424, 0.152788, 0.225693, 0.348714, 0.554307, 0.897379, 1.46905", \
            "0.112324, 0.180546, 0.255357, 0.378615, 0.584614, 0.927543, 1.49913", \
            "0.137098, 0.209054, 0.283965, 0.407309, 0.613382, 0.956457, 1.52782", \
            "0.170929, 0.265858, 0.341271, 0.464799, 0.671007, 1.0142, 1.58579", \
            "0.215565, 0.360925, 0.451441, 0.579772, 0.786362, 1.12978, 1.70156", \
            "0.273415, 0.500098, 0.622918, 0.787181, 1.01563, 1.36043, 1.93262", \
            "0.347719, 0.694424, 0.868891, 1.09695, 1.3994, 1.80859, 2.394" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312218, 0.174031, 0.273289, 0.437338, 0.711925, 1.16939, 1.93171", \
            "0.0361512, 0.174032, 0.27329, 0.437351, 0.711951, 1.16946, 1.93177", \
            "0.0473161, 0.175205, 0.273298, 0.437354, 0.711924, 1.16945, 1.93183", \
            "0.0686729, 0.189595, 0.279299, 0.437709, 0.711911, 1.16944, 1.93182", \
            "0.105913, 0.240477, 0.317763, 0.458557, 0.716114, 1.16948, 1.93182", \
            "0.164518, 0.339723, 0.424411, 0.551945, 0.774321, 1.18902, 1.93192", \
            "0.253198, 0.504531, 0.612551, 0.76167, 0.981837, 1.33617, 2.00013" \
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
