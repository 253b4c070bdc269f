/*
 * ---------------------------------------------------------------------------
 * garbled.lib
 * Inverter whose cell_fall table lacks a row
 * ---------------------------------------------------------------------------
 */
library (nokit_garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5");
    index_2 ("0.002, 0.02, 0.05");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5");
    index_2 ("0.002, 0.02, 0.05");
  }
  cell (nokit_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.25;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.002, 0.02, 0.05");
          values ( \
            "0.053, 0.125, 0.245", \
            "0.128, 0.2, 0.32", \
            "0.278, 0.35, 0.47" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.002, 0.02, 0.05");
          values ( \
            "0.031, 0.085, 0.175", \
            "0.076, 0.13, 0.22" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.002, 0.02, 0.05");
          values ( \
            "0.0047, 0.0065, 0.0095", \
            "0.0062, 0.008, 0.011", \
            "0.0092, 0.011, 0.014" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.002, 0.02, 0.05");
          values ( \
            "0.0027, 0.0045, 0.0075", \
            "0.0042, 0.006, 0.009", \
            "0.0072, 0.009, 0.012" \
          );
        }
      }
    }
  }
}
