/* verilog_cells.lib  Two cells with known middle delays */
library (verilog_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (case_nand2_1) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.01, 0.02, 0.03", "0.04, 0.2114, 0.06", "0.07, 0.08, 0.09");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.01, 0.02, 0.03", "0.04, 0.1056, 0.06", "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.01, 0.02, 0.03", "0.04, 0.3, 0.06", "0.07, 0.08, 0.09");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.01, 0.02, 0.03", "0.04, 0.15, 0.06", "0.07, 0.08, 0.09");
        }
      }
    }
  }
  cell (case_tie) {
    area : 2.0;
    pin (HI) {
      direction : output;
      function : "1";
    }
  }
}
