library (results_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  operating_conditions (results_case) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.01, 0.03");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.01, 0.03");
  }
  cell (case_inv) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.4", "0.3, 0.5");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
        fall_power (energy_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
    }
  }
  cell (case_narrow) {
    area : 9.072;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.05");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.4", "0.3, 0.5");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
        fall_power (energy_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
    }
  }
}
