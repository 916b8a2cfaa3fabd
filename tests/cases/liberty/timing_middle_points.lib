/* ========================================================================== */
/* timing_middle_points.lib   two arcs read at different loads                */
/* ========================================================================== */
library (case_tt) {
  cell (case_and2) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
    pin (X) {
      direction : output;
      function : "CLK&A";
      timing () {
        related_pin : "CLK";
        cell_rise (scalar) {
          index_1 ("0.01, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
        }
        cell_fall (scalar) {
          index_1 ("0.01, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ("0.14, 0.15, 0.16", "0.24, 0.25, 0.26", "0.34, 0.35, 0.36");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          index_1 ("0.01, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.04");
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
      }
    }
  }
}
