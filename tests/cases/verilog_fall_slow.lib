/* ---------------------------------------------------------------------------
   verilog_fall_slow.lib -- three cells whose fall delays exceed their rise delays
   --------------------------------------------------------------------------- */

library (ed_hv_fall_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_3x4) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.002, 0.01, 0.05");
    index_2 ("0.05, 0.2, 0.6, 1.5");
  }
  cell (ed_hv_inv_1) {
    area : 8.19;
    pin (A) { direction : input; capacitance : 0.0061; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.050321, 0.096884, 0.22105, 0.50043", \
            "0.085605, 0.13242, 0.25726, 0.53815", \
            "0.26203, 0.3101, 0.4383, 0.72675" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.073643, 0.13977, 0.31612, 0.71289", \
            "0.14022, 0.20686, 0.38458, 0.78445", \
            "0.47308, 0.5423, 0.7269, 1.1423" \
          );
        }
      }
    }
  }
  cell (ed_hv_xor2_1) {
    area : 21.84;
    pin (A) { direction : input; capacitance : 0.0112; }
    pin (B) { direction : input; capacitance : 0.0108; }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.069719, 0.11928, 0.25143, 0.54877", \
            "0.11059, 0.16038, 0.29314, 0.59185", \
            "0.31498, 0.3659, 0.5017, 0.80725" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.097739, 0.16836, 0.35667, 0.78037", \
            "0.17469, 0.24578, 0.43534, 0.86185", \
            "0.55947, 0.6329, 0.8287, 1.2692" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.072719, 0.12228, 0.25443, 0.55177", \
            "0.11359, 0.16338, 0.29614, 0.59485", \
            "0.31798, 0.3689, 0.5047, 0.81025" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.10474, 0.17536, 0.36367, 0.78737", \
            "0.18169, 0.25278, 0.44234, 0.86885", \
            "0.56647, 0.6399, 0.8357, 1.2762" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.075719, 0.12528, 0.25743, 0.55477", \
            "0.11659, 0.16638, 0.29914, 0.59785", \
            "0.32098, 0.3719, 0.5077, 0.81325" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.002, 0.01, 0.05");
          index_2 ("0.05, 0.2, 0.6, 1.5");
          values ( \
            "0.10274, 0.17336, 0.36167, 0.78537", \
            "0.17969, 0.25078, 0.44034, 0.86685", \
            "0.56447, 0.6379, 0.8337, 1.2742" \
          );
        }
      }
    }
  }
  cell (ed_hv_tap) {
    area : 5.46;
    dont_touch : true;
    dont_use : true;
  }
}
