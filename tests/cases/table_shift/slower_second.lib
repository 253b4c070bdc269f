/* two_states.lib: a case with two when-states of one arc */
library (nokit) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (nokit_inv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.3", "0.3, 0.3");
        }
      }
    }
  }
}
