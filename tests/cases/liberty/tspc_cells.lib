/* test input in the layout that erdiv.characterise.library writes, not written by it, with made-up figures */
/* ========================================================================== */
/* tspc_cells.lib   TSPC flip-flop and divide-by-2 at one corner              */
/* ========================================================================== */
library (case_tspc_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : case_tspc_tt;
  operating_conditions (case_tspc_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (erdiv_tspc_dff_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.1, 0.3, 0.6, 1.263" \
    );
    index_2 ( \
      "0.001, 0.004, 0.01, 0.02, 0.04" \
    );
  }
  lu_table_template (erdiv_tspc_dff_1_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.51636, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.2, 0.51636, 1.263" \
    );
  }
  lu_table_template (erdiv_tspc_dff_1_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ( \
      "0.0186, 0.2, 0.51636, 1.263" \
    );
  }
  power_lut_template (erdiv_tspc_dff_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.1, 0.3, 0.6, 1.263" \
    );
    index_2 ( \
      "0.001, 0.004, 0.01, 0.02, 0.04" \
    );
  }
  lu_table_template (erdiv_tspc_div2_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.1, 0.3, 0.6, 1.263" \
    );
    index_2 ( \
      "0.001, 0.004, 0.01, 0.02, 0.04" \
    );
  }
  lu_table_template (erdiv_tspc_div2_1_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ( \
      "0.0186, 0.2, 0.51636, 1.263" \
    );
  }
  power_lut_template (erdiv_tspc_div2_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.1, 0.3, 0.6, 1.263" \
    );
    index_2 ( \
      "0.001, 0.004, 0.01, 0.02, 0.04" \
    );
  }
  cell (erdiv_tspc_dff_1) {
    area : 19.9584;
    cell_leakage_power : 96.4125;
    leakage_power () {
      value : 88.217;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 104.93;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 91.562;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 100.941;
      when : "CLK&D";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00152;
      rise_capacitance : 0.00149;
      fall_capacitance : 0.00155;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (erdiv_tspc_dff_1_constraint) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "0.0612, 0.0548, 0.0441, 0.0205", \
            "0.1184, 0.1121, 0.1013, 0.0776", \
            "0.1957, 0.1893, 0.1786, 0.1548", \
            "0.3102, 0.3038, 0.2931, 0.2694" \
          );
        }
        fall_constraint (erdiv_tspc_dff_1_constraint) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "0.0745, 0.0681, 0.0573, 0.0337", \
            "0.1402, 0.1338, 0.123, 0.0993", \
            "0.226, 0.2196, 0.2088, 0.1851", \
            "0.3511, 0.3447, 0.3339, 0.3102" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (erdiv_tspc_dff_1_constraint) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "-0.0214, -0.0153, -0.0049, 0.0178", \
            "-0.0391, -0.033, -0.0226, 0.0001", \
            "-0.0652, -0.0591, -0.0487, -0.026", \
            "-0.1087, -0.1026, -0.0922, -0.0695" \
          );
        }
        fall_constraint (erdiv_tspc_dff_1_constraint) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "-0.0302, -0.0241, -0.0137, 0.009", \
            "-0.0497, -0.0436, -0.0332, -0.0105", \
            "-0.0783, -0.0722, -0.0618, -0.0391", \
            "-0.1259, -0.1198, -0.1094, -0.0867" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00061" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00048" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00287;
      rise_capacitance : 0.00291;
      fall_capacitance : 0.00283;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (erdiv_tspc_dff_1_pulse) {
          index_1 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "0.0921, 0.1047, 0.1258, 0.1642" \
          );
        }
        fall_constraint (erdiv_tspc_dff_1_pulse) {
          index_1 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "0.1105, 0.1232, 0.1444, 0.1829" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00174" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00139" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (erdiv_tspc_dff_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.0842, 0.0961, 0.1187, 0.1551, 0.227", \
            "0.0917, 0.1037, 0.1262, 0.1627, 0.2347", \
            "0.1068, 0.1189, 0.1414, 0.1779, 0.2501", \
            "0.1252, 0.1374, 0.1601, 0.1968, 0.2692", \
            "0.1583, 0.1707, 0.1936, 0.2305, 0.3033" \
          );
        }
        rise_transition (erdiv_tspc_dff_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.0231, 0.0384, 0.0689, 0.1198, 0.2221", \
            "0.0236, 0.0388, 0.0692, 0.1201, 0.2223", \
            "0.0252, 0.0401, 0.0703, 0.121, 0.223", \
            "0.0271, 0.0418, 0.0718, 0.1223, 0.2241", \
            "0.0305, 0.0449, 0.0745, 0.1247, 0.2262" \
          );
        }
        cell_fall (erdiv_tspc_dff_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.0765, 0.0872, 0.1078, 0.1412, 0.2073", \
            "0.0841, 0.0949, 0.1155, 0.1489, 0.2151", \
            "0.0993, 0.1102, 0.1309, 0.1644, 0.2307", \
            "0.1178, 0.1288, 0.1496, 0.1832, 0.2497", \
            "0.1509, 0.162, 0.183, 0.2168, 0.2835" \
          );
        }
        fall_transition (erdiv_tspc_dff_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.0198, 0.0331, 0.0597, 0.1041, 0.1933", \
            "0.0204, 0.0335, 0.06, 0.1044, 0.1935", \
            "0.0221, 0.0349, 0.0611, 0.1053, 0.1942", \
            "0.0243, 0.0367, 0.0626, 0.1066, 0.1953", \
            "0.0282, 0.0401, 0.0655, 0.1091, 0.1975" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (erdiv_tspc_dff_1_energy) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.00412, 0.00431, 0.00458, 0.00489, 0.00537", \
            "0.00419, 0.00438, 0.00465, 0.00497, 0.00545", \
            "0.00441, 0.0046, 0.00488, 0.0052, 0.00569", \
            "0.00478, 0.00497, 0.00526, 0.00559, 0.00609", \
            "0.00562, 0.00582, 0.00612, 0.00647, 0.00699" \
          );
        }
        fall_power (erdiv_tspc_dff_1_energy) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.00387, 0.00395, 0.00408, 0.00421, 0.00439", \
            "0.00392, 0.004, 0.00413, 0.00426, 0.00444", \
            "0.00409, 0.00417, 0.0043, 0.00444, 0.00462", \
            "0.00439, 0.00448, 0.00461, 0.00475, 0.00494", \
            "0.00508, 0.00517, 0.00531, 0.00546, 0.00566" \
          );
        }
      }
    }
  }
  cell (erdiv_tspc_div2_1) {
    area : 19.9584;
    cell_leakage_power : 97.3505;
    leakage_power () {
      value : 93.604;
      when : "!CLK";
    }
    leakage_power () {
      value : 101.097;
      when : "CLK";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00288;
      rise_capacitance : 0.00292;
      fall_capacitance : 0.00284;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (erdiv_tspc_div2_1_pulse) {
          index_1 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "0.0968, 0.1094, 0.1305, 0.1689" \
          );
        }
        fall_constraint (erdiv_tspc_div2_1_pulse) {
          index_1 ( \
            "0.0186, 0.2, 0.51636, 1.263" \
          );
          values ( \
            "0.1163, 0.129, 0.1502, 0.1887" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00177" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00141" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (erdiv_tspc_div2_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.0871, 0.099, 0.1216, 0.158, 0.2299", \
            "0.0946, 0.1066, 0.1291, 0.1656, 0.2376", \
            "0.1097, 0.1218, 0.1443, 0.1808, 0.253", \
            "0.1281, 0.1403, 0.163, 0.1997, 0.2721", \
            "0.1612, 0.1736, 0.1965, 0.2334, 0.3062" \
          );
        }
        rise_transition (erdiv_tspc_div2_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.0233, 0.0386, 0.0691, 0.12, 0.2223", \
            "0.0238, 0.039, 0.0694, 0.1203, 0.2225", \
            "0.0254, 0.0403, 0.0705, 0.1212, 0.2232", \
            "0.0273, 0.042, 0.072, 0.1225, 0.2243", \
            "0.0307, 0.0451, 0.0747, 0.1249, 0.2264" \
          );
        }
        cell_fall (erdiv_tspc_div2_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.0791, 0.0898, 0.1104, 0.1438, 0.2099", \
            "0.0867, 0.0975, 0.1181, 0.1515, 0.2177", \
            "0.1019, 0.1128, 0.1335, 0.167, 0.2333", \
            "0.1204, 0.1314, 0.1522, 0.1858, 0.2523", \
            "0.1535, 0.1646, 0.1856, 0.2194, 0.2861" \
          );
        }
        fall_transition (erdiv_tspc_div2_1_delay) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.02, 0.0333, 0.0599, 0.1043, 0.1935", \
            "0.0206, 0.0337, 0.0602, 0.1046, 0.1937", \
            "0.0223, 0.0351, 0.0613, 0.1055, 0.1944", \
            "0.0245, 0.0369, 0.0628, 0.1068, 0.1955", \
            "0.0284, 0.0403, 0.0657, 0.1093, 0.1977" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (erdiv_tspc_div2_1_energy) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.00436, 0.00455, 0.00482, 0.00513, 0.00561", \
            "0.00443, 0.00462, 0.00489, 0.00521, 0.00569", \
            "0.00465, 0.00484, 0.00512, 0.00544, 0.00593", \
            "0.00502, 0.00521, 0.0055, 0.00583, 0.00633", \
            "0.00586, 0.00606, 0.00636, 0.00671, 0.00723" \
          );
        }
        fall_power (erdiv_tspc_div2_1_energy) {
          index_1 ( \
            "0.0186, 0.1, 0.3, 0.6, 1.263" \
          );
          index_2 ( \
            "0.001, 0.004, 0.01, 0.02, 0.04" \
          );
          values ( \
            "0.00411, 0.00419, 0.00432, 0.00445, 0.00463", \
            "0.00416, 0.00424, 0.00437, 0.0045, 0.00468", \
            "0.00433, 0.00441, 0.00454, 0.00468, 0.00486", \
            "0.00463, 0.00472, 0.00485, 0.00499, 0.00518", \
            "0.00532, 0.00541, 0.00555, 0.0057, 0.0059" \
          );
        }
      }
    }
  }
}
