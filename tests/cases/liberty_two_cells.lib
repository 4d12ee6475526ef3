/* ---------------------------------------------------------------------------
   liberty_two_cells.lib -- inverter and nand2 in the kit's Liberty style
   --------------------------------------------------------------------------- */

library (ed_hv_two_cells) {
  comment : "ed_hv; braces { } and ; inside a string";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  nom_voltage : 3.3;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.2");
    index_2 ("0.001, 0.01, 0.06");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.2");
    index_2 ("0.001, 0.01, 0.06");
  }
  cell (ed_hv_inv_1) {
    area : 8.19;
    leakage_power () { when : "A"; value : 1.2; }
    leakage_power () { when : "!A"; value : 0.9; }
    pin (A) { direction : input; capacitance : 0.0061; rise_capacitance : 0.006; fall_capacitance : 0.0062; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2");
          index_2 ("0.001, 0.01, 0.06");
          values ( \
            "0.0473, 0.1184, 0.5134", \
            "0.1229, 0.1940, 0.5890", \
            "0.5429, 0.6140, 1.0090" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0403, 0.142, 0.707", \
            "0.1033, 0.205, 0.770", \
            "0.4533, 0.555, 1.120" \
          );
        }
        /* fall delay, indices
           given again as the kit does */
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2");
          index_2 ("0.001, 0.01, 0.06");
          values ( \
            "0.0353, 0.0776, 0.3126", \
            "0.0947, 0.1370, 0.3720", \
            "0.4247, 0.4670, 0.7020" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2");
          index_2 ("0.001, 0.01, 0.06");
          values ("0.0281, 0.0893, 0.4022", "0.0712, 0.1324, 0.4453", "0.3662, 0.4274, 0.7403");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.011, 0.012, 0.015", "0.013, 0.014, 0.017", "0.021, 0.022, 0.025");
        }
        fall_power (power_3x3) {
          values ("0.009, 0.010, 0.013", "0.011, 0.012, 0.015", "0.019, 0.020, 0.023");
        }
      }
    }
  }
  cell (ed_hv_nand2_1) {
    area : 10.92;
    pin (A) { direction : input; capacitance : 0.0063; }
    pin (B) { direction : input; capacitance : 0.0066; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.151"); }
        cell_fall (scalar) { values ("0.102"); }
      }
    }
  }
}
