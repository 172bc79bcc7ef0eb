/* Input: shipped stand-in at typ_1p50V_25C */
library (shipped_typ_1p50V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  operating_conditions (shipped_typ_1p50V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  cell (buf_one) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t2x2) {
          values ( \
            "0.100, 0.200", \
            "0.150, 0.250" \
          );
        }
      }
    }
  }
  cell (nor_small) {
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
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (t2x2) {
          values ( \
            "0.011, 0.100", \
            "0.180, 0.160" \
          );
        }
      }
    }
  }
  cell (ebuf_one) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "EN";
      capacitance : 0.0042;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0072;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (t2x2) {
          index_2 ("0.021, 0.121");
          values ( \
            "0.070, 0.280", \
            "0.120, 0.330" \
          );
        }
        cell_fall (t2x2) {
          index_2 ("0.031, 0.131");
          values ( \
            "0.066, 0.220", \
            "0.115, 0.265" \
          );
        }
      }
    }
  }
}
