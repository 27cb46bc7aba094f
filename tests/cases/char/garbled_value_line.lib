library (small_inverter) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.2");
    index_2 ("0.01, 0.04, 0.1");
  }
  cell (hvinv_1) {
    area :
      9.072;
    pin (A) { direction : input; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23", \
                  "0.31, 0.32, 0.33");
        }
        cell_fall (delay_3x3) {
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
      }
    }
  }
}
