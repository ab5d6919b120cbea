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
  cell (XOR2_X1) {
    area : 14.5152;
    cell_leakage_power : 792.437;
    leakage_power () {
      value : 650.582;
      when : "!A&!B";
    }
    leakage_power () {
      value : 642.48;
      when : "!A&B";
    }
    leakage_power () {
      value : 762.492;
      when : "A&!B";
    }
    leakage_power () {
      value : 1114.19;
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
            "0.114444, 0.336854, 0.492628, 0.751433, 1.18607, 1.91217, 3.12351", \
            "0.147587, 0.373424, 0.529636, 0.788608, 1.22305, 1.94804, 3.15649", \
            "0.178475, 0.405933, 0.562596, 0.821838, 1.25642, 1.98155, 3.18966", \
            "0.228427, 0.456256, 0.613415, 0.873058, 1.30793, 2.03326, 3.24292", \
            "0.301184, 0.528887, 0.686305, 0.946343, 1.38152, 2.10697, 3.31663", \
            "0.399683, 0.686898, 0.879853, 1.15244, 1.59066, 2.31877, 3.53053", \
            "0.526858, 0.924514, 1.18576, 1.53396, 2.01837, 2.74957, 3.96244" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0618451, 0.373788, 0.590454, 0.948622, 1.54817, 2.54727, 4.21209", \
            "0.0619427, 0.373788, 0.590459, 0.948631, 1.54819, 2.54727, 4.2122", \
            "0.0641118, 0.373796, 0.590461, 0.948637, 1.5482, 2.54727, 4.21222", \
            "0.0875326, 0.373869, 0.590494, 0.948653, 1.54821, 2.54728, 4.21223", \
            "0.131767, 0.395087, 0.592027, 0.94851, 1.54825, 2.54727, 4.21222", \
            "0.209346, 0.49935, 0.669937, 0.980409, 1.54593, 2.54738, 4.21224", \
            "0.334631, 0.701297, 0.887165, 1.16981, 1.66291, 2.57538, 4.21048" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137017, 0.246665, 0.368259, 0.573578, 0.917003, 1.48947, 2.4432", \
            "0.164436, 0.274928, 0.399784, 0.605464, 0.949151, 1.52129, 2.47406", \
            "0.190333, 0.30646, 0.43139, 0.637158, 0.980955, 1.55331, 2.50657", \
            "0.234348, 0.370569, 0.49534, 0.701066, 1.04489, 1.61734, 2.57086", \
            "0.297389, 0.499799, 0.625074, 0.830127, 1.17357, 1.74584, 2.69938", \
            "0.380265, 0.701774, 0.87078, 1.09125, 1.43282, 2.00387, 2.95671", \
            "0.48488, 0.979946, 1.22568, 1.54244, 1.95298, 2.52465, 3.4743" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0519138, 0.288643, 0.453068, 0.724789, 1.17948, 1.93698, 3.19912", \
            "0.0543777, 0.288646, 0.453073, 0.724787, 1.17947, 1.93698, 3.19911", \
            "0.0689162, 0.288645, 0.453072, 0.724792, 1.17948, 1.93695, 3.19913", \
            "0.100197, 0.293396, 0.4531, 0.724797, 1.17948, 1.93697, 3.19913", \
            "0.151134, 0.340195, 0.475128, 0.727194, 1.17949, 1.93698, 3.19912", \
            "0.230327, 0.483366, 0.593767, 0.797687, 1.19786, 1.937, 3.19912", \
            "0.352358, 0.727698, 0.876594, 1.07237, 1.38463, 2.01217, 3.20191" \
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
            "0.101469, 0.331849, 0.489261, 0.7493, 1.1848, 1.91134, 3.1228", \
            "0.135262, 0.365808, 0.523664, 0.784141, 1.21977, 1.94549, 3.15443", \
            "0.165755, 0.395984, 0.554035, 0.814757, 1.25077, 1.97702, 3.18596", \
            "0.212671, 0.442172, 0.600263, 0.861109, 1.2973, 2.02386, 3.23445", \
            "0.279204, 0.525211, 0.68459, 0.946256, 1.38316, 2.1103, 3.32131", \
            "0.367073, 0.699859, 0.890126, 1.16105, 1.59884, 2.3265, 3.53786", \
            "0.477384, 0.94413, 1.20096, 1.54577, 2.02753, 2.75804, 3.9704" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.061498, 0.373559, 0.590246, 0.948425, 1.54799, 2.54708, 4.21197", \
            "0.062031, 0.373563, 0.590247, 0.948419, 1.54799, 2.54709, 4.21206", \
            "0.0696288, 0.373565, 0.590245, 0.948431, 1.54798, 2.54708, 4.21206", \
            "0.0924841, 0.374962, 0.59025, 0.948434, 1.548, 2.54707, 4.21205", \
            "0.136352, 0.402321, 0.600629, 0.948711, 1.54801, 2.54708, 4.212", \
            "0.213069, 0.504508, 0.676468, 0.988715, 1.55521, 2.54711, 4.212", \
            "0.334091, 0.706203, 0.892433, 1.17538, 1.67089, 2.58482, 4.21208" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134144, 0.247215, 0.371775, 0.577088, 0.920516, 1.49295, 2.44667", \
            "0.160894, 0.279683, 0.404434, 0.610056, 0.95376, 1.52604, 2.47992", \
            "0.190578, 0.310295, 0.435136, 0.640837, 0.984599, 1.55699, 2.5104", \
            "0.240414, 0.371468, 0.496497, 0.702346, 1.04623, 1.61874, 2.57238", \
            "0.307382, 0.492073, 0.619157, 0.825384, 1.16953, 1.74222, 2.69604", \
            "0.392774, 0.688201, 0.848821, 1.07049, 1.41555, 1.98872, 2.94284", \
            "0.49878, 0.975107, 1.20122, 1.49742, 1.89965, 2.48087, 3.436" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0518853, 0.288645, 0.453067, 0.724778, 1.17948, 1.93698, 3.1991", \
            "0.0526996, 0.288647, 0.453075, 0.724791, 1.17948, 1.93697, 3.19913", \
            "0.0610225, 0.288639, 0.45307, 0.724791, 1.17946, 1.93696, 3.19912", \
            "0.0838745, 0.291819, 0.453092, 0.724798, 1.17948, 1.93696, 3.19914", \
            "0.127278, 0.324698, 0.468802, 0.726829, 1.17948, 1.93695, 3.1991", \
            "0.201951, 0.431971, 0.555713, 0.778194, 1.19384, 1.937, 3.19915", \
            "0.317518, 0.633068, 0.774882, 0.983863, 1.33196, 1.99445, 3.20254" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00497469, 0.00493181, 0.00499765, 0.00458562, 0.00465325, 0.00584884, 0.00380499", \
            "0.0047526, 0.00486357, 0.00485292, 0.00479703, 0.0046268, 0.00530966, 0.0041912", \
            "0.00466005, 0.00481343, 0.00480975, 0.00476597, 0.00468953, 0.00457054, 0.00430425", \
            "0.00463089, 0.00479047, 0.0048079, 0.00480115, 0.0047435, 0.00461305, 0.00438198", \
            "0.00475117, 0.00487547, 0.00490675, 0.0049122, 0.00488233, 0.00478251, 0.00460315", \
            "0.00524586, 0.00523009, 0.00525089, 0.00526363, 0.0052483, 0.00517084, 0.00498898", \
            "0.00660705, 0.00624867, 0.00620011, 0.00616936, 0.00613538, 0.00606348, 0.00584079" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00438935, 0.0044328, 0.0044428, 0.00438858, 0.00437701, 0.00437327, 0.00364973", \
            "0.00418829, 0.00431518, 0.00431148, 0.00430492, 0.00427138, 0.00417068, 0.00393055", \
            "0.00411909, 0.00428381, 0.00429027, 0.00426624, 0.00426534, 0.00428756, 0.0042503", \
            "0.00410033, 0.00425919, 0.0042763, 0.00429115, 0.00429679, 0.0043029, 0.00430831", \
            "0.00424109, 0.00431667, 0.00433716, 0.00434574, 0.00435472, 0.0043544, 0.00436714", \
            "0.00477678, 0.00465736, 0.00464511, 0.00463341, 0.00462213, 0.00461048, 0.00460235", \
            "0.00617404, 0.00574582, 0.00564138, 0.00554807, 0.00546486, 0.00539399, 0.00528078" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00446004, 0.00463598, 0.00474898, 0.00432931, 0.0044496, 0.00515511, 0.00416477", \
            "0.0042703, 0.0044734, 0.00450174, 0.00449676, 0.00431733, 0.00478536, 0.00360463", \
            "0.00421453, 0.00440948, 0.00443339, 0.00442757, 0.00438626, 0.00427409, 0.00402155", \
            "0.00422175, 0.00439538, 0.00442696, 0.00443845, 0.00440842, 0.00430618, 0.00412137", \
            "0.0043779, 0.00450035, 0.00453451, 0.00454983, 0.00453361, 0.00445204, 0.0042976", \
            "0.00489827, 0.00488225, 0.00489996, 0.00491256, 0.00490087, 0.00483435, 0.00466638", \
            "0.0062652, 0.00594487, 0.00589168, 0.00585363, 0.00581459, 0.00574253, 0.00555224" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00419944, 0.00433051, 0.00436485, 0.00429797, 0.00431849, 0.00449547, 0.00322947", \
            "0.00403013, 0.00420683, 0.00422828, 0.00423854, 0.00420821, 0.00408907, 0.00369183", \
            "0.00398933, 0.00418737, 0.00421616, 0.00420998, 0.00422487, 0.00425467, 0.00421292", \
            "0.00400575, 0.0041962, 0.00423166, 0.00426568, 0.00428924, 0.00431016, 0.00430808", \
            "0.00416717, 0.00430764, 0.00434769, 0.00437835, 0.00440775, 0.00442462, 0.00444723", \
            "0.00469266, 0.00468159, 0.00470191, 0.00472248, 0.00474233, 0.00475867, 0.00477582", \
            "0.00605871, 0.00573326, 0.00567931, 0.00563876, 0.00560727, 0.00558385, 0.00553063" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00460583;
      rise_capacitance : 0.00458934;
      rise_capacitance_range (0.00426327, 0.00494999);
      fall_capacitance : 0.00462233;
      fall_capacitance_range (0.00413237, 0.0049211);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00494585;
      rise_capacitance : 0.00497591;
      rise_capacitance_range (0.00451937, 0.00545942);
      fall_capacitance : 0.0049158;
      fall_capacitance_range (0.00423383, 0.0053727);
    }
  }
}
