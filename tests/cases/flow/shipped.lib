/* Shipped library of the flow stage tests: made-up cells and tables in the header style of the IHP corners */
library (flow_shipped) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.039, 0.3");
  }
  /* A copies the slower when group per edge; B copies when A */
  cell (flow_xnor2) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.0041;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0043;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.030247, 0.16745, 1.1099", \
            "0.062355, 0.20321, 1.1707", \
            "0.28736, 0.45379, 1.5969" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.02536, 0.31913, 2.3369", \
            "0.044664, 0.34208, 2.3849", \
            "0.17994, 0.50293, 2.7214" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.033427, 0.16679, 1.0828", \
            "0.068769, 0.207, 1.1564", \
            "0.31643, 0.48877, 1.6724" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.017152, 0.21293, 1.5576", \
            "0.028389, 0.22538, 1.5784", \
            "0.10713, 0.31264, 1.7242" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.037327, 0.19418, 1.2715", \
            "0.07587, 0.23759, 1.3483", \
            "0.34597, 0.54178, 1.8867" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.022592, 0.29672, 2.1795", \
            "0.038662, 0.31522, 2.2147", \
            "0.15128, 0.44489, 2.4615" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.027288, 0.14493, 0.95292", \
            "0.052994, 0.17428, 1.0073", \
            "0.23313, 0.38, 1.3887" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.018793, 0.23414, 1.7132", \
            "0.03163, 0.24819, 1.7356", \
            "0.12159, 0.34667, 1.8926" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.037327, 0.19418, 1.2715", \
            "0.07587, 0.23759, 1.3483", \
            "0.34597, 0.54178, 1.8867" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.022592, 0.29672, 2.1795", \
            "0.038662, 0.31522, 2.2147", \
            "0.15128, 0.44489, 2.4615" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.033427, 0.16679, 1.0828", \
            "0.068769, 0.207, 1.1564", \
            "0.31643, 0.48877, 1.6724" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.017152, 0.21293, 1.5576", \
            "0.028389, 0.22538, 1.5784", \
            "0.10713, 0.31264, 1.7242" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.03241, 0.17353, 1.1428", \
            "0.064518, 0.20929, 1.2036", \
            "0.28952, 0.45987, 1.6299" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.026397, 0.32408, 2.3687", \
            "0.0441, 0.34543, 2.4151", \
            "0.16816, 0.49506, 2.7404" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.030776, 0.15624, 1.018", \
            "0.059683, 0.1888, 1.0756", \
            "0.26226, 0.41695, 1.4794" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.018484, 0.22209, 1.6205", \
            "0.031321, 0.23614, 1.6429", \
            "0.12128, 0.33462, 1.7999" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.041022, 0.2136, 1.399", \
            "0.082798, 0.26146, 1.4886", \
            "0.37555, 0.59684, 2.1167" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.023828, 0.30578, 2.2424", \
            "0.039898, 0.32428, 2.2776", \
            "0.15251, 0.45395, 2.5243" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.024829, 0.13457, 0.88829", \
            "0.047302, 0.15947, 0.92991", \
            "0.20478, 0.334, 1.2215" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.02023, 0.24739, 1.8076", \
            "0.0347, 0.26429, 1.8412", \
            "0.1361, 0.38274, 2.0768" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.03241, 0.17353, 1.1428", \
            "0.064518, 0.20929, 1.2036", \
            "0.28952, 0.45987, 1.6299" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.026397, 0.32408, 2.3687", \
            "0.0441, 0.34543, 2.4151", \
            "0.16816, 0.49506, 2.7404" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.030776, 0.15624, 1.018", \
            "0.059683, 0.1888, 1.0756", \
            "0.26226, 0.41695, 1.4794" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.018484, 0.22209, 1.6205", \
            "0.031321, 0.23614, 1.6429", \
            "0.12128, 0.33462, 1.7999" \
          );
        }
      }
    }
  }
  /* A when "B * C + !D" covers the sides 2, 4, 6 and 14 of A; the unconditional group copies it */
  cell (flow_o31a) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0033;
    }
    pin (Y) {
      direction : output;
      function : "A * (B + C + D)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * C + !D";
        sdf_cond : "B * C + !D";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.044318, 0.22473, 1.4638", \
            "0.086094, 0.27258, 1.5535", \
            "0.37885, 0.60796, 2.1816" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.024446, 0.29074, 2.1198", \
            "0.040516, 0.30925, 2.155", \
            "0.15313, 0.43891, 2.4018" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.041861, 0.21444, 1.3998", \
            "0.080435, 0.2591, 1.4862", \
            "0.35076, 0.57204, 2.0919" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01721, 0.21298, 1.5576", \
            "0.029407, 0.2264, 1.5794", \
            "0.11488, 0.32039, 1.7319" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.044318, 0.22473, 1.4638", \
            "0.086094, 0.27258, 1.5535", \
            "0.37885, 0.60796, 2.1816" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.024446, 0.29074, 2.1198", \
            "0.040516, 0.30925, 2.155", \
            "0.15313, 0.43891, 2.4018" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.041861, 0.21444, 1.3998", \
            "0.080435, 0.2591, 1.4862", \
            "0.35076, 0.57204, 2.0919" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01721, 0.21298, 1.5576", \
            "0.029407, 0.2264, 1.5794", \
            "0.11488, 0.32039, 1.7319" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.030982, 0.16428, 1.0798", \
            "0.059889, 0.19683, 1.1374", \
            "0.26246, 0.42498, 1.5412" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.024652, 0.29878, 2.1816", \
            "0.040722, 0.31728, 2.2168", \
            "0.15334, 0.44695, 2.4636" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.03344, 0.17456, 1.1439", \
            "0.065548, 0.21032, 1.2047", \
            "0.29055, 0.4609, 1.6309" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01869, 0.23012, 1.6823", \
            "0.031527, 0.24417, 1.7047", \
            "0.12149, 0.34266, 1.8617" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.033337, 0.17054, 1.113", \
            "0.065445, 0.2063, 1.1738", \
            "0.29045, 0.45688, 1.6" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.025823, 0.30386, 2.2136", \
            "0.042534, 0.32301, 2.2494", \
            "0.15964, 0.45716, 2.5007" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.035698, 0.18073, 1.1769", \
            "0.069407, 0.21809, 1.2393", \
            "0.30563, 0.47989, 1.6768" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.019327, 0.23467, 1.7137", \
            "0.032484, 0.24904, 1.7365", \
            "0.12469, 0.34977, 1.8957" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.035691, 0.17681, 1.1461", \
            "0.071001, 0.21577, 1.2101", \
            "0.31844, 0.48879, 1.6588" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.026994, 0.30895, 2.2455", \
            "0.044345, 0.32873, 2.282", \
            "0.16593, 0.46737, 2.5378" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.037957, 0.18691, 1.21", \
            "0.073267, 0.22587, 1.274", \
            "0.32071, 0.49888, 1.7227" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.019965, 0.23922, 1.7452", \
            "0.033442, 0.25392, 1.7682", \
            "0.12789, 0.35688, 1.9297" \
          );
        }
      }
    }
  }
  /* A when "!B" is made up: with B low, A does not reach Y */
  cell (flow_a21o) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "(A * B) + C";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * !C";
        sdf_cond : "B * !C";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.028485, 0.1577, 1.0452", \
            "0.058723, 0.19138, 1.1025", \
            "0.27062, 0.42736, 1.5039" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.023883, 0.30054, 2.2007", \
            "0.042062, 0.32215, 2.2459", \
            "0.16946, 0.47363, 2.5628" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.03148, 0.15708, 1.0197", \
            "0.064763, 0.19494, 1.0891", \
            "0.298, 0.46029, 1.575" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.016153, 0.20052, 1.4668", \
            "0.026735, 0.21225, 1.4864", \
            "0.10089, 0.29443, 1.6238" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.029072, 0.16095, 1.0668", \
            "0.059933, 0.19532, 1.1252", \
            "0.2762, 0.43617, 1.5349" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.024375, 0.30674, 2.2461", \
            "0.042929, 0.3288, 2.2923", \
            "0.17295, 0.4834, 2.6157" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.032129, 0.16032, 1.0408", \
            "0.066098, 0.19896, 1.1115", \
            "0.30414, 0.46978, 1.6075" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.016486, 0.20466, 1.4971", \
            "0.027286, 0.21663, 1.5171", \
            "0.10297, 0.3005, 1.6572" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.030836, 0.16511, 1.0873", \
            "0.061386, 0.19913, 1.1452", \
            "0.27547, 0.43755, 1.5508" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.025116, 0.30835, 2.2537", \
            "0.04196, 0.32866, 2.2979", \
            "0.15999, 0.47103, 2.6074" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.029282, 0.14866, 0.96858", \
            "0.056786, 0.17963, 1.0234", \
            "0.24953, 0.39671, 1.4076" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.017587, 0.2113, 1.5418", \
            "0.029801, 0.22468, 1.5632", \
            "0.11539, 0.31838, 1.7126" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.028876, 0.15311, 1.0064", \
            "0.055819, 0.18346, 1.0601", \
            "0.24463, 0.3961, 1.4365" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.022976, 0.27847, 2.0333", \
            "0.037954, 0.29572, 2.0661", \
            "0.14292, 0.41657, 2.2961" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.031167, 0.1627, 1.0661", \
            "0.061093, 0.19603, 1.1228", \
            "0.27081, 0.42958, 1.5201" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01742, 0.21448, 1.568", \
            "0.029385, 0.22758, 1.5889", \
            "0.11323, 0.31937, 1.7352" \
          );
        }
      }
    }
  }
  /* Z = A | B while TE_B is low; indices are the capacitor plus Z's own rise or fall capacitance */
  cell (flow_ebufn_or) {
    area : 21.7728;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0052;
    }
    pin (Z) {
      direction : output;
      function : "A | B";
      three_state : "TE_B";
      capacitance : 0.0116;
      rise_capacitance : 0.008;
      fall_capacitance : 0.014;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.009, 0.047, 0.308");
          values ( \
            "0.03536, 0.09236, 0.48386", \
            "0.07644, 0.13344, 0.52494", \
            "0.30424, 0.36124, 0.75274" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.015, 0.053, 0.314");
          values ( \
            "0.04436, 0.10136, 0.49286", \
            "0.08544, 0.14244, 0.53394", \
            "0.31324, 0.37024, 0.76174" \
          );
        }
      }
    }
  }
  /* Rise and fall load indices that differ by more than a shift */
  cell (flow_buf_edges) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.02336, 0.08036, 0.47186", \
            "0.06444, 0.12144, 0.51294", \
            "0.29224, 0.34924, 0.74074" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.02336, 0.08036, 0.47186", \
            "0.06444, 0.12144, 0.51294", \
            "0.29224, 0.34924, 0.74074" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.002, 0.05, 0.3");
          values ( \
            "0.02486, 0.09686, 0.47186", \
            "0.06594, 0.13794, 0.51294", \
            "0.29374, 0.36574, 0.74074" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.002, 0.05, 0.3");
          values ( \
            "0.02486, 0.09686, 0.47186", \
            "0.06594, 0.13794, 0.51294", \
            "0.29374, 0.36574, 0.74074" \
          );
        }
      }
    }
  }
}
