/* ---------------------------------------------------------------------------
   verilog_seq_refused.lib -- sequential cells the model generator must refuse
   --------------------------------------------------------------------------- */

library (ed_hv_seq_refused) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 1.0");
    index_2 ("0.002, 0.01, 0.05");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 1.0");
    index_2 ("0.05, 1.0");
  }
  cell (ed_hv_dfrbp_1) {
    area : 87.36;
    ff (IQ,IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
  }
  cell (ed_hv_seq_latch) {
    area : 54.6;
    latch (IQ,IQN) { enable : "GATE"; data_in : "D"; }
    pin (GATE) { direction : input; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (ed_hv_seq_twopins) {
    area : 87.36;
    ff (IQ,IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B*SET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (SET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (ed_hv_seq_unknown) {
    area : 87.36;
    ff (IQ,IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!RST"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (ed_hv_seq_noclock) {
    area : 87.36;
    ff (IQ,IQN) { next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (ed_hv_seq_nonext) {
    area : 87.36;
    ff (IQ,IQN) { clocked_on : "CLK"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (ed_hv_seq_nofall) {
    area : 87.36;
    ff (IQ,IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) { values ("0.2710, 0.3005, 0.4391", "0.3117, 0.3412, 0.4798", "0.4302, 0.4597, 0.5983"); }
      }
    }
  }
  cell (ed_hv_seq_falling) {
    area : 87.36;
    ff (IQ,IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) {
      direction : input;
      capacitance : 0.0035;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.11, 0.17", "0.14, 0.20"); }
      }
    }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (ed_hv_seq_nowidth) {
    area : 87.36;
    ff (IQ,IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0041;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
      }
    }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET_B) { direction : input; capacitance : 0.0038; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
