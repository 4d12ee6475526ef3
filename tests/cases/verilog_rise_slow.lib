/* ---------------------------------------------------------------------------
   verilog_rise_slow.lib -- three cells whose rise delays exceed their fall delays
   --------------------------------------------------------------------------- */

library (ed_hv_rise_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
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
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.047307, 0.07103, 0.11847, 0.23708, 0.51384", \
            "0.07253, 0.096318, 0.1439, 0.26284, 0.54038", \
            "0.12297, 0.1469, 0.19474, 0.31435, 0.59344", \
            "0.24908, 0.27334, 0.32185, 0.44312, 0.7261", \
            "0.54334, 0.56838, 0.61844, 0.7436, 1.0356" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.035306, 0.049423, 0.077658, 0.14825, 0.31295", \
            "0.055123, 0.069293, 0.097632, 0.16848, 0.33379", \
            "0.094758, 0.10903, 0.13758, 0.20895, 0.37548", \
            "0.19385, 0.20838, 0.23745, 0.31012, 0.4797", \
            "0.42505, 0.44019, 0.47048, 0.5462, 0.72288" \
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
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.070208, 0.097833, 0.15308, 0.2912, 0.61349", \
            "0.097233, 0.12493, 0.18033, 0.31882, 0.64197", \
            "0.15128, 0.17913, 0.23482, 0.37405, 0.69892", \
            "0.28641, 0.31462, 0.37105, 0.51213, 0.8413", \
            "0.60169, 0.63077, 0.68892, 0.8343, 1.1735" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.053505, 0.069418, 0.10125, 0.18082, 0.36648", \
            "0.075118, 0.091074, 0.12298, 0.20276, 0.3889", \
            "0.11835, 0.13438, 0.16646, 0.24665, 0.43376", \
            "0.22642, 0.24266, 0.27515, 0.35638, 0.5459", \
            "0.47858, 0.4953, 0.52876, 0.6124, 0.80756" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.079208, 0.10683, 0.16208, 0.3002, 0.62249", \
            "0.10623, 0.13393, 0.18933, 0.32782, 0.65097", \
            "0.16028, 0.18813, 0.24382, 0.38305, 0.70792", \
            "0.29541, 0.32362, 0.38005, 0.52113, 0.8503", \
            "0.61069, 0.63977, 0.69792, 0.8433, 1.1825" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.059505, 0.075418, 0.10725, 0.18682, 0.37248", \
            "0.081118, 0.097074, 0.12898, 0.20876, 0.3949", \
            "0.12435, 0.14038, 0.17246, 0.25265, 0.43976", \
            "0.23241, 0.24866, 0.28115, 0.36238, 0.5519", \
            "0.48458, 0.5013, 0.53476, 0.6184, 0.81356" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.076208, 0.10383, 0.15908, 0.2972, 0.61949", \
            "0.10323, 0.13093, 0.18633, 0.32482, 0.64797", \
            "0.15728, 0.18513, 0.24082, 0.38005, 0.70492", \
            "0.29241, 0.32062, 0.37705, 0.51813, 0.8473", \
            "0.60769, 0.63677, 0.69492, 0.8403, 1.1795" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.061505, 0.077418, 0.10925, 0.18882, 0.37448", \
            "0.083118, 0.099074, 0.13098, 0.21076, 0.3969", \
            "0.12635, 0.14238, 0.17446, 0.25465, 0.44176", \
            "0.23441, 0.25066, 0.28315, 0.36438, 0.5539", \
            "0.48658, 0.5033, 0.53676, 0.6204, 0.81556" \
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
