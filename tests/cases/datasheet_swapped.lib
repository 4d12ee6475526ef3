/* ---------------------------------------------------------------------------
   datasheet_swapped.lib -- one inverter in ns and pF, load first
   --------------------------------------------------------------------------- */

library (ed_hv_datasheet_swapped) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.06");
    index_2 ("0.02, 0.2, 1.2");
  }
  cell (ed_hv_inv_1) {
    area : 8.19;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.10, 0.20, 1.00", "0.16, 0.30, 1.20", "0.50, 0.70, 1.60");
        }
        cell_fall (delay_3x3) {
          values ("0.08, 0.15, 0.80", "0.12, 0.22, 0.90", "0.40, 0.55, 1.30");
        }
      }
    }
  }
}
