/* ----------------------------------------------------------------------
 * garbled.lib           Liberty cut off inside a pin
 * ---------------------------------------------------------------------- */
library (garbled) {
  cell (sg13g2_inv_1) {
    area : 5.4432 ;
    pin (A) {
      direction : input
    pin (Y) { {
