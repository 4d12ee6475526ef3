/* ---------------------------------------------------------------------------
   datasheet_kit_ps.lib -- kit-named cells in ps and fF, slew first
   --------------------------------------------------------------------------- */

library (ed_hv_datasheet_kit_ps) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 200, 1200");
    index_2 ("1, 10, 60");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("100, 160, 500", "200, 300, 700", "1000, 1200, 1600");
        }
        cell_fall (delay_3x3) {
          values ("80, 120, 400", "150, 220, 550", "800, 900, 1300");
        }
      }
    }
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
  }
}
