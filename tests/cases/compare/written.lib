/* Input: written library of two arcs for the comparison tests */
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
  cell (and_two) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00195;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t2x3) {
          values ( \
            "0.100, 0.200, 0.400", \
            "0.150, 0.250, 0.500" \
          );
        }
        cell_fall (t2x3) {
          values ( \
            "0.0099, 0.050, 0.120", \
            "-0.005, 0.060, 0.130" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (t2x3) {
          values ( \
            "0.110, 0.210, 0.410", \
            "0.160, 0.260, 0.510" \
          );
        }
      }
    }
  }
}
