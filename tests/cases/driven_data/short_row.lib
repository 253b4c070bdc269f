/* ---------------------------------------------------------------------------
   short_row.lib
   a G to Q row is one value short
   --------------------------------------------------------------------------- */
library (small) {
  cell (thx_sdtlat_1) {
    pin (G) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.3, 3");
          values ("0.25, 0.31, 2.5");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "D1";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.004, 0.01");
          values ("0.9, 0.95", "1.0, 1.05");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.004, 0.01");
          values ("0.9, 0.95", "1.0, 1.05");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.004, 0.01");
          values ("0.4, 0.45", "0.5, 0.55");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.004, 0.01");
          values ("0.42, 0.47", "0.52");
        }
      }
    }
  }
}
