/* ---------------------------------------------------------------------------
   datasheet_ns.lib -- ed_hv cells in ns and pF, slew first
   --------------------------------------------------------------------------- */

library (ed_hv_datasheet_ns) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.2");
    index_2 ("0.001, 0.01, 0.06");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1.2");
    index_2 ("0.001, 0.06");
  }
  cell (ed_hv_inv_1) {
    area : 8.19;
    pin (A) { direction : input; capacitance : 0.0067; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.10, 0.16, 0.50", "0.20, 0.30, 0.70", "1.00, 1.20, 1.60");
        }
        cell_fall (delay_3x3) {
          values ("0.08, 0.12, 0.40", "0.15, 0.22, 0.55", "0.80, 0.90, 1.30");
        }
      }
    }
  }
  cell (ed_hv_fall_worse) {
    area : 8.19;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.08, 0.12, 0.40", "0.15, 0.22, 0.55", "0.80, 0.90, 1.30");
        }
        cell_fall (delay_3x3) {
          values ("0.10, 0.16, 0.50", "0.20, 0.30, 0.70", "1.00, 1.20, 1.60");
        }
      }
    }
  }
  cell (ed_hv_a_worse) {
    area : 10.92;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.10, 0.16, 0.50", "0.20, 0.30, 0.70", "1.00, 1.20, 1.60");
        }
        cell_fall (delay_3x3) {
          values ("0.08, 0.12, 0.40", "0.15, 0.22, 0.55", "0.80, 0.90, 1.30");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
  cell (ed_hv_b_worse) {
    area : 10.92;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_3x3) {
          values ("0.08, 0.12, 0.40", "0.15, 0.22, 0.55", "0.80, 0.90, 1.30");
        }
        cell_fall (delay_3x3) {
          values ("0.10, 0.16, 0.50", "0.20, 0.30, 0.70", "1.00, 1.20, 1.60");
        }
      }
    }
  }
  cell (ed_hv_no_rise) {
    area : 8.19;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
  cell (ed_hv_fill) {
    area : 2.73;
  }
  cell (ed_hv_tap) {
    area : 5.46;
  }
}
