library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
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
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.011, 0.012", "0.013, 0.211");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.021, 0.022", "0.023, 0.151");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.031, 0.032", "0.033, 0.205");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.041, 0.042", "0.043, 0.172");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.051, 0.052", "0.053, 0.061");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.071, 0.072", "0.073, 0.018");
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
