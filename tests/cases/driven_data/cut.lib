/* ---------------------------------------------------------------------------
   cut.lib
   a Liberty text cut inside a table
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
          ind