/* Input: cevtqa stand-in at typ_1p20V_25C */
library (written_typ_1p20V_25C) {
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
  nom_voltage : 1.2;
  operating_conditions (written_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
            "0.0972, 0.2016", \
            "0.1596, 0.2640" \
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
          index_2 ("0.01, 0.05, 0.1");
          values ( \
            "0.012, 0.060, 0.095", \
            "0.170, 0.190, 0.210" \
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
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.009;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (t2x2) {
          index_2 ("0.01, 0.2");
          values ( \
            "0.05, 0.43", \
            "0.094, 0.474" \
          );
        }
        cell_fall (t2x2) {
          index_2 ("0.015, 0.2");
          values ( \
            "0.04, 0.225", \
            "0.08, 0.265" \
          );
        }
      }
    }
  }
}
