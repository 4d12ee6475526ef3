/* ---------------------------------------------------------------------------
   verilog_tie.lib -- the tie cell as edris.charz writes it at typ_3p30V_25C,
   and tie cells with functions that the model generator must refuse
   --------------------------------------------------------------------------- */

library (ed_hv_tie) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  cell (ed_hv_tie) {
    area : 8.19;
    cell_leakage_power : 0.145;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (ed_hv_tie_garbled) {
    area : 8.19;
    pin (L_HI) { direction : output; function : "1b1"; }
    pin (L_LO) { direction : output; function : "0"; }
  }
  cell (ed_hv_tie_digit) {
    area : 8.19;
    pin (L_HI) { direction : output; function : "2"; }
    pin (L_LO) { direction : output; function : "0"; }
  }
  cell (ed_hv_tie_pin) {
    area : 8.19;
    pin (L_HI) { direction : output; function : "!L_LO"; }
    pin (L_LO) { direction : output; function : "0"; }
  }
}
