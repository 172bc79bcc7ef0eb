/* Input: shipped stand-in with a three-state output */
library (shipped_typ_1p20V_25C) {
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
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (t2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1, 0.5");
  }
  cell (buf_z) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (EN_B) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "EN_B";
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.0045;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t2x3) {
          index_1 ("0.1, 1");
          index_2 ("0.010, 0.110");
          values ( \
            "0.100, 0.300", \
            "0.200, 0.500" \
          );
        }
        cell_fall (t2x3) {
          index_1 ("0.1, 1");
          index_2 ("0.010, 0.110");
          values ( \
            "0.080, 0.250", \
            "0.150, 0.400" \
          );
        }
      }
      timing () {
        related_pin : "EN_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (t2x3) {
          index_1 ("0.1, 1");
          index_2 ("0.010, 0.110");
          values ( \
            "0.050, 0.050", \
            "0.070, 0.070" \
          );
        }
        rise_transition (t2x3) {
          index_1 ("0.1, 1");
          index_2 ("0.010, 0.110");
          values ( \
            "0.020, 0.020", \
            "0.030, 0.030" \
          );
        }
      }
    }
  }
}
