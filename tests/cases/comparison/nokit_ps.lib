/*
 * ---------------------------------------------------------------------------
 * nokit_ps.lib
 * nokit_nand2_a in ps, fF and nW
 * ---------------------------------------------------------------------------
 */
library (nokit_ps) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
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
    index_1 ("50, 200, 500");
    index_2 ("2, 20, 50");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("50, 200, 500");
    index_2 ("2, 20, 50");
  }
  cell (nokit_nand2_a) {
    area : 7.2576;
    cell_leakage_power : 0.0805;
    pin (A) {
      direction : input;
      capacitance : 3;
    }
    pin (B) {
      direction : input;
      capacitance : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "53, 125, 245", \
            "128, 200, 320", \
            "278, 350, 470" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "31, 85, 175", \
            "76, 130, 220", \
            "166, 220, 310" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "43, 115, 235", \
            "118, 190, 310", \
            "268, 340, 460" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "41, 95, 185", \
            "86, 140, 230", \
            "176, 230, 320" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "4.7, 6.5, 9.5", \
            "6.2, 8, 11", \
            "9.2, 11, 14" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "2.7, 4.5, 7.5", \
            "4.2, 6, 9", \
            "7.2, 9, 12" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "3.7, 5.5, 8.5", \
            "5.2, 7, 10", \
            "8.2, 10, 13" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("50, 200, 500");
          index_2 ("2, 20, 50");
          values ( \
            "5.7, 7.5, 10.5", \
            "7.2, 9, 12", \
            "10.2, 12, 15" \
          );
        }
      }
    }
  }
}
