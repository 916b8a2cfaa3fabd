/* ==========================================================================
   clock_limit.lib   divider CLK slew limit for the divider bench tests
   ========================================================================== */
library (erdiv_divider_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (erdiv_tspc_div2_1) {
    area : 10;
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
      max_transition : 1.263;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.04;
      max_transition : 0.4;
    }
  }
  cell (erdiv_tspc_dff_1) {
    area : 10;
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
      max_transition : 0.9;
    }
  }
}
