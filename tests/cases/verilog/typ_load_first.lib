library (small_typ_load_first) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (LOAD_FIRST_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.0234, 0.039");
    index_2 ("0.0186, 0.0966");
  }
  cell (ns_tinv_1) {
    area : 9.072;
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (LOAD_FIRST_2x2) {
          values ("0.013, 0.211", "0.014, 0.015");
        }
        cell_fall (LOAD_FIRST_2x2) {
          values ("0.023, 0.151", "0.024, 0.025");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (LOAD_FIRST_2x2) {
          values ("0.033, 0.205", "0.034, 0.035");
        }
        cell_fall (LOAD_FIRST_2x2) {
          values ("0.043, 0.172", "0.044, 0.045");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (LOAD_FIRST_2x2) {
          values ("0.053, 0.061", "0.054, 0.055");
        }
        cell_fall (LOAD_FIRST_2x2) {
          values ("0.073, 0.018", "0.074, 0.075");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
