/* ----------------------------------------------------------------------
 * inv.lib               One inverter with a 2 by 2 table
 * ---------------------------------------------------------------------- */
library (inv) {
  cell (sg13g2_inv_1) {
    area : 5.4432 ;
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay) {
          index_1 ("0.1, 0.2") ;
          index_2 ("0.01, 0.02") ;
          values ("1, 2", "3, 4") ;
        }
      }
    }
  }
}
