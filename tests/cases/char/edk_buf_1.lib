library (buf_test) {
  time_unit : "1ns";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.001, 0.01");
  }
  cell (edk_buf_1) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "1";
        cell_rise (delay_2x3) {
          values ("0.10, 0.20", "0.30, 0.40", "0.50, 0.60");
        }
        cell_fall (delay_2x3) {
          values ("0.11, 0.21", "0.31, 0.41", "0.51, 0.61");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "0";
        cell_rise (delay_2x3) {
          values ("0.10, 0.20", "0.30, 0.45", "0.50, 0.65");
        }
      }
    }
  }
}
