/* ----------------------------------------------------------------------
 * garbled.lib           Liberty cut off inside a delay table
 * ---------------------------------------------------------------------- */
library (vorsa_hv_tt_27) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (HVINV_X1) {
    area : 9.6768;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          values ( \
            "0.024073, 0.0397212, 0.0656985,
