/* ---------------------------------------------------------------------------
   verilog_refused.lib -- cells the model generator must refuse, and one
   flip-flop without a clear, which it now models
   --------------------------------------------------------------------------- */

library (ed_hv_refused) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.2");
    index_2 ("0.001, 0.01, 0.06");
  }
  cell (ed_hv_buf_1) {
    area : 10.92;
    pin (A) { direction : input; capacitance : 0.0058; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) { values ("0.11, 0.16, 0.42", "0.17, 0.22, 0.48", "0.41, 0.46, 0.72"); }
        cell_fall (delay_3x3) { values ("0.10, 0.14, 0.37", "0.16, 0.20, 0.43", "0.38, 0.42, 0.65"); }
      }
    }
  }
  cell (ed_hv_dff_1) {
    area : 43.68;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0071; }
    pin (D) { direction : input; capacitance : 0.0064; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (ed_hv_nofall_1) {
    area : 8.19;
    pin (A) { direction : input; capacitance : 0.0061; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("0.05, 0.12, 0.51", "0.12, 0.19, 0.59", "0.54, 0.61, 1.01"); }
        rise_transition (delay_3x3) { values ("0.04, 0.14, 0.71", "0.10, 0.21, 0.77", "0.45, 0.56, 1.12"); }
      }
    }
  }
  cell (ed_hv_nofunction_1) {
    area : 8.19;
    pin (A) { direction : input; capacitance : 0.0061; }
    pin (Y) { direction : output; }
  }
}
