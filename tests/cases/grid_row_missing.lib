/* GATE-to-Q tables of a latch whose cell_fall lacks its last row */
library (grid_missing) {
  time_unit : "1ns";
  cell (latch) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "GATE";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.04, 0.2, 0.8");
          index_2 ("0.001, 0.005, 0.03, 0.075");
          values ("0.2, 0.21, 0.25, 0.3", "0.22, 0.23, 0.27, 0.32", "0.3, 0.31, 0.35, 0.4");
        }
        cell_fall (delay) {
          index_1 ("0.04, 0.2, 0.8");
          index_2 ("0.001, 0.005, 0.03, 0.075");
          values ("0.2, 0.21, 0.25, 0.3", "0.22, 0.23, 0.27, 0.32");
        }
      }
    }
  }
}
