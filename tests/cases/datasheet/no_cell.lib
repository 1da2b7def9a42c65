/* ----------------------------------------------------------------------
 * no_cell.lib           Liberty that holds the tap cell only
 * ---------------------------------------------------------------------- */
library (vorsa_hv_tt_27) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 27;
  cell (HVTAP) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
  }
}
