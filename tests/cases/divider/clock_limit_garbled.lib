/* ==========================================================================
   clock_limit_garbled.lib   divider Liberty cut off inside its CLK pin
   ========================================================================== */
library (erdiv_divider_case) {
  time_unit : "1ns";
  cell (erdiv_tspc_div2_1) {
    pin (CLK) {
      direction : input;
      max_transition : 1.263
