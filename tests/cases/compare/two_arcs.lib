library (case) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.03");
  }
  cell (ns_case_2) {
    area : 9.0;
    leakage_power () {
      value : 10.0;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 30.0;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 4.0;
      when : "A&TE_B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      rise_capacitance : 0.004;
      fall_capacitance : 0.005;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( "1.0, 3.0", "2.0, 4.0" );
        }
        cell_fall (delay_template) {
          index_2 ("0.02, 0.06");
          values ( "5.0, 7.0", "6.0, 8.0" );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable_rise;
        cell_rise (delay_template) {
          values ( "90.0, 90.0", "90.0, 90.0" );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable_rise;
        cell_rise (delay_template) {
          values ( "0.5, 0.5", "0.5, 6.5" );
        }
      }
    }
  }
}
