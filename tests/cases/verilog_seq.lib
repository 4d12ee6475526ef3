/* ---------------------------------------------------------------------------
   verilog_seq.lib -- flip-flops with an asynchronous clear
   --------------------------------------------------------------------------- */

library (ed_hv_seq) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 1.0");
    index_2 ("0.002, 0.01, 0.05");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.2, 0.5, 1.0");
    index_2 ("0.05, 0.2, 0.5, 1.0");
  }
  lu_table_template (width_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.2, 0.5, 1.0");
  }

  /* Every constraint table has an even count; its middle entry is the third. */
  cell (ed_hv_dfrbp_1) {
    area : 87.36;
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0041;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_4) { values ("0.2011, 0.2102, 0.2215, 0.2498"); }
        fall_constraint (width_4) { values ("0.1807, 0.1866, 0.1960, 0.2231"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0035;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          values ("0.1101, 0.1203, 0.1388, 0.1702", "0.1149, 0.1251, 0.1436, 0.1750", \
                  "0.1236, 0.1338, 0.1523, 0.1837", "0.1412, 0.1514, 0.1699, 0.2013");
        }
        fall_constraint (constraint_4x4) {
          values ("0.1452, 0.1554, 0.1739, 0.2053", "0.1500, 0.1602, 0.1787, 0.2101", \
                  "0.1587, 0.1689, 0.1874, 0.2188", "0.1763, 0.1865, 0.2050, 0.2364");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          values ("0.0291, 0.0187, -0.0012, -0.0342", "0.0243, 0.0139, -0.0060, -0.0390", \
                  "0.0199, 0.0095, -0.001, -0.0434", "0.0123, 0.0019, -0.0180, -0.0510");
        }
        fall_constraint (constraint_4x4) {
          values ("0.0331, 0.0227, 0.0112, -0.0302", "0.0283, 0.0179, 0.0064, -0.0350", \
                  "0.0239, 0.0135, 0.001, -0.0394", "0.0163, 0.0059, -0.0056, -0.0470");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0038;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          values ("0.1054, 0.1121, 0.1233, 0.1390", "0.1102, 0.1169, 0.1281, 0.1438", \
                  "0.1127, 0.1194, 0.1306, 0.1463", "0.1201, 0.1268, 0.1380, 0.1537");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          values ("-0.0102, -0.0187, -0.0301, -0.0476", "-0.0150, -0.0235, -0.0349, -0.0524", \
                  "-0.0168, -0.0253, -0.0417, -0.0542", "-0.0242, -0.0327, -0.0441, -0.0616");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_4) { values ("0.1622, 0.1690, 0.1785, 0.2046"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) { values ("0.2710, 0.3005, 0.4391", "0.3117, 0.3412, 0.4798", "0.4302, 0.4597, 0.5983"); }
        cell_fall (delay_3x3) { values ("0.2388, 0.2612, 0.3674", "0.2763, 0.2987, 0.4049", "0.3899, 0.4123, 0.5185"); }
        rise_transition (delay_3x3) { values ("0.041, 0.082, 0.301", "0.044, 0.085, 0.304", "0.057, 0.098, 0.317"); }
        fall_transition (delay_3x3) { values ("0.032, 0.061, 0.219", "0.035, 0.064, 0.222", "0.046, 0.075, 0.233"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) { values ("0.1964, 0.2188, 0.3250", "0.2317, 0.2541, 0.3603", "0.3423, 0.3647, 0.4709"); }
        fall_transition (delay_3x3) { values ("0.032, 0.061, 0.219", "0.034, 0.063, 0.221", "0.043, 0.072, 0.230"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) { values ("0.2953, 0.3248, 0.4634", "0.3360, 0.3655, 0.5041", "0.4545, 0.4840, 0.6226"); }
        cell_fall (delay_3x3) { values ("0.2609, 0.2833, 0.3895", "0.2984, 0.3208, 0.4270", "0.4120, 0.4344, 0.5406"); }
        rise_transition (delay_3x3) { values ("0.041, 0.082, 0.301", "0.044, 0.085, 0.304", "0.057, 0.098, 0.317"); }
        fall_transition (delay_3x3) { values ("0.032, 0.061, 0.219", "0.035, 0.064, 0.222", "0.046, 0.075, 0.233"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("0.2296, 0.2591, 0.3977", "0.2579, 0.2874, 0.4260", "0.3661, 0.3956, 0.5342"); }
        rise_transition (delay_3x3) { values ("0.041, 0.082, 0.301", "0.043, 0.084, 0.303", "0.052, 0.093, 0.312"); }
      }
    }
  }

  /* Active-high clear, released on the falling edge; scalar recovery and removal. */
  cell (ed_hv_dfrhp_1) {
    area : 76.44;
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "RESET";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0041; }
    pin (D) { direction : input; capacitance : 0.0035; }
    pin (RESET) {
      direction : input;
      capacitance : 0.0038;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (scalar) { values ("0.1208"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        fall_constraint (scalar) { values ("0.0154"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        cell_fall (delay_3x3) { values ("0.1964, 0.2188, 0.3250", "0.2317, 0.2541, 0.3603", "0.3423, 0.3647, 0.4709"); }
      }
    }
  }
}
