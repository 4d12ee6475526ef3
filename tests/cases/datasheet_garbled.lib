/* ---------------------------------------------------------------------------
   datasheet_garbled.lib -- an inverter whose timing group is cut short
   --------------------------------------------------------------------------- */

library (ed_hv_datasheet_garbled) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (ed_hv_inv_1) {
    area : 8.19;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A"
        cell_rise (scalar) { values ("0.1"); }
  }
}
