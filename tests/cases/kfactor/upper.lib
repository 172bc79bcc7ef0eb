/* k-factor unit test library at 1.5 V; tables are planes in slew and load, so interpolation is exact */
library (kf_upper) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  nom_voltage : 1.5;
  operating_conditions (kf_upper) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : kf_upper;
  lu_table_template (t3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (kf_nand2) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.1, 0.14, 0.18", \
            "0.14, 0.18, 0.22", \
            "0.18, 0.22, 0.26" \
          );
        }
        rise_transition (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.05, 0.07, 0.09", \
            "0.07, 0.09, 0.11", \
            "0.09, 0.11, 0.13" \
          );
        }
        cell_fall (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.096, 0.136, 0.176", \
            "0.136, 0.176, 0.216", \
            "0.176, 0.216, 0.256" \
          );
        }
        fall_transition (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.048, 0.068, 0.088", \
            "0.068, 0.088, 0.108", \
            "0.088, 0.108, 0.128" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.05, 0.07, 0.09", \
            "0.07, 0.09, 0.11", \
            "0.09, 0.11, 0.13" \
          );
        }
        rise_transition (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.025, 0.035, 0.045", \
            "0.035, 0.045, 0.055", \
            "0.045, 0.055, 0.065" \
          );
        }
        cell_fall (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.048, 0.068, 0.088", \
            "0.068, 0.088, 0.108", \
            "0.088, 0.108, 0.128" \
          );
        }
        fall_transition (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.024, 0.034, 0.044", \
            "0.034, 0.044, 0.054", \
            "0.044, 0.054, 0.064" \
          );
        }
      }
    }
  }
  cell (kf_other) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.05, 0.07, 0.09", \
            "0.07, 0.09, 0.11", \
            "0.09, 0.11, 0.13" \
          );
        }
        rise_transition (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.025, 0.035, 0.045", \
            "0.035, 0.045, 0.055", \
            "0.045, 0.055, 0.065" \
          );
        }
        cell_fall (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.048, 0.068, 0.088", \
            "0.068, 0.088, 0.108", \
            "0.088, 0.108, 0.128" \
          );
        }
        fall_transition (t3) {
          index_1 ("0.1, 0.3, 0.5");
          index_2 ("0.01, 0.03, 0.05");
          values ( \
            "0.024, 0.034, 0.044", \
            "0.034, 0.044, 0.054", \
            "0.044, 0.054, 0.064" \
          );
        }
      }
    }
  }
}
