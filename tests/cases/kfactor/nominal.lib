/* k-factor unit test library at 1.2 V; tables are planes in slew and load, so interpolation is exact */
library (kf_nominal) {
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
  nom_voltage : 1.2;
  operating_conditions (kf_nominal) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : kf_nominal;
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
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.16, 0.18, 0.22", \
            "0.18, 0.2, 0.24", \
            "0.22, 0.24, 0.28" \
          );
        }
        rise_transition (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.08, 0.09, 0.11", \
            "0.09, 0.1, 0.12", \
            "0.11, 0.12, 0.14" \
          );
        }
        cell_fall (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.12, 0.14, 0.18", \
            "0.14, 0.16, 0.2", \
            "0.18, 0.2, 0.24" \
          );
        }
        fall_transition (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.06, 0.07, 0.09", \
            "0.07, 0.08, 0.1", \
            "0.09, 0.1, 0.12" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.08, 0.09, 0.11", \
            "0.09, 0.1, 0.12", \
            "0.11, 0.12, 0.14" \
          );
        }
        rise_transition (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.04, 0.045, 0.055", \
            "0.045, 0.05, 0.06", \
            "0.055, 0.06, 0.07" \
          );
        }
        cell_fall (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.06, 0.07, 0.09", \
            "0.07, 0.08, 0.1", \
            "0.09, 0.1, 0.12" \
          );
        }
        fall_transition (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.03, 0.035, 0.045", \
            "0.035, 0.04, 0.05", \
            "0.045, 0.05, 0.06" \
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
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.08, 0.09, 0.11", \
            "0.09, 0.1, 0.12", \
            "0.11, 0.12, 0.14" \
          );
        }
        rise_transition (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.04, 0.045, 0.055", \
            "0.045, 0.05, 0.06", \
            "0.055, 0.06, 0.07" \
          );
        }
        cell_fall (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.06, 0.07, 0.09", \
            "0.07, 0.08, 0.1", \
            "0.09, 0.1, 0.12" \
          );
        }
        fall_transition (t3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.03, 0.035, 0.045", \
            "0.035, 0.04, 0.05", \
            "0.045, 0.05, 0.06" \
          );
        }
      }
    }
  }
}
