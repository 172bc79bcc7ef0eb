/* Test library for the Liberty reader.
   Units: ps, ff, mV, 100uA, 10nW, 10ohm. Values are invented. */
library (good_ps_ff_mv) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_unit : "1mV";
  current_unit : "100uA";
  leakage_power_unit : "10nW";
  pulling_resistance_unit : "10ohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 40;
  output_threshold_pct_rise : 55;
  output_threshold_pct_fall : 45;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1200;
  operating_conditions (hot_low) {
    process : 1.5;
    temperature : 125;
    voltage : 1080;
  }
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1200;
  }
  default_operating_conditions : typ_1p20V_25C;
  define (my_attr, cell, string);
  // a line comment
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 5, 20");
  }
  lu_table_template (setup_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 200");
    index_2 ("20, 300");
  }
  lu_table_template (mpw_3) {
    variable_1 : related_pin_transition;
    index_1 ("5, 50, 500");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 (".5, 100");
    index_2 ("1e0, 5, 20");
  }
  cell (buf_test) {
    area : 3.5;
    my_attr : "hello";
    leakage_power () {
      when : "A";
      value : 12;
    }
    leakage_power () {
      when : "!A";
      value : 8.5;
    }
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          index_1 ("20, 400");
          index_2 ("2, 8, 50");
          values ("11, 12, 13", \
                  "21, 22, 23");
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 3", \
                  "4, 5, 6");
        }
        cell_fall (scalar) {
          values ("7");
        }
      }
    }
  }
  cell (dff_test) {
    area : 20
    pin (D) {
      direction : input;
      capacitance : 1.25;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        when : "EN";
        rise_constraint (setup_2x2) {
          index_1 ("10, 200");
          index_2 ("20, 300");
          values ("30, 35", "40, 45");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 1;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_3) {
          values ("100, 110, 130");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      three_state : "!EN";
    }
  }
}
