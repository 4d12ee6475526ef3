/* ---------------------------------------------------------------------------
   verilog_hdrsw.lib -- the header switch as edris.charz writes it at
   typ_3p30V_25C, and two switch cells the model generator must refuse
   --------------------------------------------------------------------------- */

library (ed_hv_hdrsw) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  cell (ed_hv_hdrsw_8) {
    area : 40.95;
    /* VIN and VVDD capacitance with the switch open (EN low), leakage with VIN at 1.32 V and VVDD at 0 V (!EN) or 1.32 V (EN) */
    cell_leakage_power : 0.218112;
    leakage_power () {
      when : "!EN";
      value : 0.428189;
    }
    leakage_power () {
      when : "EN";
      value : 0.00803503;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0180675;
      rise_capacitance : 0.0180677;
      fall_capacitance : 0.0180672;
      max_transition : 1.5;
    }
    pin (VIN) {
      direction : inout;
      capacitance : 0.00414439;
      rise_capacitance : 0.00414448;
      fall_capacitance : 0.0041443;
    }
    pin (VVDD) {
      direction : inout;
      capacitance : 0.00524311;
      rise_capacitance : 0.00524591;
      fall_capacitance : 0.0052403;
    }
  }
  cell (ed_hv_hdrsw_out) {
    area : 40.95;
    pin (EN) { direction : input; capacitance : 0.018; }
    pin (VIN) { direction : inout; capacitance : 0.0041; }
    pin (VVDD) { direction : inout; capacitance : 0.0052; }
    pin (PG) { direction : output; function : "EN"; }
  }
  cell (ed_hv_hdrsw_two) {
    area : 40.95;
    pin (EN) { direction : input; capacitance : 0.018; }
    pin (EN_B) { direction : input; capacitance : 0.018; }
    pin (VIN) { direction : inout; capacitance : 0.0041; }
    pin (VVDD) { direction : inout; capacitance : 0.0052; }
  }
}
