/* ---------------------------------------------------------------------------
   datasheet_leakage.lib -- made-up leakage states of a three-input cell
   --------------------------------------------------------------------------- */

library (ed_hv_datasheet_leakage) {
  leakage_power_unit : "1pW";
  default_operating_conditions : typ_3p30V_25C;
  cell (ed_hv_xor3_1) {
    area : 70.98;
    cell_leakage_power : 2.5;
    leakage_power () {
      when : "!A&!B&!C";
      value : 2.0;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 1.5;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 1.5;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 3.5;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 1.5;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 4.0;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 3.0;
    }
    leakage_power () {
      when : "A&B&C";
      value : 3.0;
    }
  }
}
