library (scalar_tables) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (hvinv_1) {
    area : 9.072;
    pin (A) { direction : input; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.25");
        }
        cell_fall (scalar) {
          values ("0.25, 0.35");
        }
      }
    }
  }
}
