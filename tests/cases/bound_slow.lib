/* Slow Liberty of a made-up cell for the bound tests: default arcs of A and B to S at the nominal point */
library (bound_case) {
  cell (case_xor2) {
    area : 1.0;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (S) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (ember_delay_5x5) { index_1 ("0.04, 0.0966"); index_2 ("0.001, 0.005"); values ("0.05, 0.06", "0.09, 0.1"); }
        cell_fall (ember_delay_5x5) { index_1 ("0.04, 0.0966"); index_2 ("0.001, 0.005"); values ("0.01, 0.015", "0.018, 0.02"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (ember_delay_5x5) { index_1 ("0.04, 0.0966"); index_2 ("0.001, 0.005"); values ("0.05, 0.06", "0.09, 0.1"); }
        cell_fall (ember_delay_5x5) { index_1 ("0.04, 0.0966"); index_2 ("0.001, 0.005"); values ("0.01, 0.015", "0.018, 0.02"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (ember_delay_5x5) { index_1 ("0.04, 0.0966"); index_2 ("0.001, 0.005"); values ("0.05, 0.06", "0.09, 0.1"); }
        cell_fall (ember_delay_5x5) { index_1 ("0.04, 0.0966"); index_2 ("0.001, 0.005"); values ("0.05, 0.06", "0.09, 0.1"); }
      }
    }
  }
}
