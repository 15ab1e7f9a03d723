/* ============================================================================
   compare_tt.lib  Two small cells with known tables
   ============================================================================ */

library (compare_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.3;
  operating_conditions (tt_3p30V_27C) {
    process : 1;
    temperature : 27;
    voltage : 3.3;
  }
  default_operating_conditions : tt_3p30V_27C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.001, 0.01, 0.03");
  }

  /* Fall tables are the rise tables plus 0.01 ns. */
  cell (vf_inv_1) {
    area : 10;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.03");
          values ("0.03, 0.07, 0.15", "0.05, 0.09, 0.18", "0.08, 0.15, 0.25");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.03");
          values ("0.02, 0.06, 0.14", "0.04, 0.08, 0.17", "0.07, 0.14, 0.24");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.03");
          values ("0.04, 0.08, 0.16", "0.06, 0.10, 0.19", "0.09, 0.16, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.03");
          values ("0.03, 0.07, 0.15", "0.05, 0.09, 0.18", "0.08, 0.15, 0.25");
        }
      }
    }
  }

  /* Flat tables, indexes from the template */
  cell (vf_buf_4) {
    area : 20;
    cell_leakage_power : 4;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
        rise_transition (delay_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
        }
        cell_fall (delay_3x3) {
          values ("0.4, 0.4, 0.4", "0.4, 0.4, 0.4", "0.4, 0.4, 0.4");
        }
        fall_transition (delay_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
      }
    }
  }
}
