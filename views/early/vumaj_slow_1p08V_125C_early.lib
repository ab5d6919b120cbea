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
            "0.0698791, 0.299272, 0.45699, 0.717413, 1.15326, 1.87935, 3.09028", \
            "0.0985958, 0.330149, 0.488437, 0.74944, 1.18579, 1.91238, 3.1227", \
            "0.122778, 0.357271, 0.515834, 0.777091, 1.21365, 1.94051, 3.15122", \
            "0.156974, 0.410587, 0.569458, 0.831043, 1.26791, 1.995, 3.20595", \
            "0.200494, 0.516396, 0.676328, 0.938391, 1.37569, 2.10316, 3.31442", \
            "0.249283, 0.631284, 0.788484, 1.04758, 1.48296, 2.2086, 3.41824", \
            "0.302543, 0.770525, 0.92732, 1.18716, 1.62218, 2.34658, 3.55629" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0532308, 0.364276, 0.580702, 0.938622, 1.53791, 2.53671, 4.20133", \
            "0.0543941, 0.364271, 0.580699, 0.938615, 1.53792, 2.53669, 4.20136", \
            "0.0623416, 0.364274, 0.580711, 0.938623, 1.53792, 2.53671, 4.20137", \
            "0.0614475, 0.366043, 0.580706, 0.93863, 1.53792, 2.53672, 4.20138", \
            "0.0667103, 0.371016, 0.588567, 0.939, 1.5379, 2.53672, 4.20139", \
            "0.0812317, 0.370044, 0.586248, 0.945106, 1.54557, 2.5367, 4.20139", \
            "0.106753, 0.374162, 0.587609, 0.944356, 1.5438, 2.54366, 4.20144" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0606578, 0.243681, 0.314019, 0.424742, 0.610182, 0.919049, 1.43518", \
            "0.0908483, 0.274729, 0.342279, 0.453285, 0.638984, 0.948405, 1.46388", \
            "0.120528, 0.301239, 0.368901, 0.479964, 0.665693, 0.975123, 1.49063", \
            "0.164237, 0.348877, 0.416757, 0.527926, 0.713692, 1.02322, 1.5391", \
            "0.225109, 0.418788, 0.487741, 0.599647, 0.785338, 1.09476, 1.61053", \
            "0.307119, 0.514035, 0.58394, 0.696058, 0.882433, 1.19232, 1.70764", \
            "0.416788, 0.642323, 0.715339, 0.828777, 1.01531, 1.32507, 1.84107" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0387448, 0.161583, 0.249779, 0.397886, 0.647413, 1.06384, 1.75778", \
            "0.0388832, 0.161546, 0.249765, 0.397888, 0.6474, 1.06385, 1.75814", \
            "0.0395144, 0.161542, 0.249765, 0.397889, 0.647432, 1.0639, 1.75803", \
            "0.043899, 0.162891, 0.250251, 0.397978, 0.647458, 1.06387, 1.75803", \
            "0.0527293, 0.167891, 0.254063, 0.400165, 0.648375, 1.06392, 1.75814", \
            "0.0689916, 0.17724, 0.26007, 0.40414, 0.651408, 1.0662, 1.75907", \
            "0.0947199, 0.198022, 0.274863, 0.41319, 0.656291, 1.06986, 1.76192" \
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
            "0.0761831, 0.30561, 0.463434, 0.723891, 1.15977, 1.88586, 3.09687", \
            "0.106213, 0.336857, 0.495029, 0.755972, 1.1923, 1.91887, 3.12913", \
            "0.132305, 0.36446, 0.522776, 0.78385, 1.2203, 1.94707, 3.15773", \
            "0.171179, 0.418456, 0.576987, 0.838251, 1.27486, 2.00176, 3.21259", \
            "0.222686, 0.508651, 0.666522, 0.927268, 1.36348, 2.09009, 3.30081", \
            "0.283521, 0.600736, 0.758201, 1.01862, 1.45454, 2.18101, 3.3917", \
            "0.353301, 0.726953, 0.883561, 1.14337, 1.57883, 2.30484, 3.51513" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0533729, 0.364274, 0.580707, 0.938628, 1.53791, 2.53671, 4.20133", \
            "0.0534412, 0.364272, 0.580701, 0.93862, 1.53791, 2.53672, 4.20132", \
            "0.0540569, 0.364278, 0.580705, 0.938628, 1.5379, 2.53672, 4.20134", \
            "0.0571574, 0.364311, 0.580709, 0.938627, 1.53792, 2.53672, 4.20133", \
            "0.0662383, 0.364886, 0.580966, 0.938688, 1.53792, 2.53671, 4.20139", \
            "0.0846781, 0.366652, 0.582001, 0.939345, 1.53817, 2.53675, 4.2014", \
            "0.11395, 0.373306, 0.585205, 0.941321, 1.53932, 2.53734, 4.20156" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0645417, 0.244801, 0.312432, 0.423312, 0.608797, 0.917594, 1.43362", \
            "0.0962556, 0.271745, 0.339539, 0.45071, 0.636441, 0.945741, 1.46102", \
            "0.12522, 0.30172, 0.369614, 0.480867, 0.666671, 0.976044, 1.49125", \
            "0.170652, 0.355197, 0.423201, 0.534514, 0.720395, 1.02995, 1.54578", \
            "0.235856, 0.428852, 0.498458, 0.610971, 0.796674, 1.10611, 1.62191", \
            "0.324089, 0.526525, 0.596144, 0.708626, 0.896179, 1.20723, 1.72261", \
            "0.445563, 0.657089, 0.728864, 0.841564, 1.02826, 1.33895, 1.85683" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0387083, 0.161316, 0.24961, 0.397776, 0.647219, 1.06369, 1.75776", \
            "0.0388329, 0.161339, 0.249641, 0.397828, 0.647389, 1.06359, 1.75807", \
            "0.0392995, 0.161373, 0.249668, 0.397848, 0.64741, 1.06386, 1.75797", \
            "0.0454796, 0.162956, 0.250239, 0.397982, 0.647402, 1.06387, 1.75805", \
            "0.0567697, 0.169781, 0.255968, 0.401661, 0.648968, 1.06394, 1.75803", \
            "0.0758676, 0.178242, 0.261212, 0.406383, 0.654399, 1.06842, 1.75996", \
            "0.10444, 0.199608, 0.274979, 0.413459, 0.65793, 1.07313, 1.76561" \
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
