library (driven_case) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (ns_case_mux) {
    pin (Y) {
      direction : "output";
      function : "!((!S&A0)|(S&A1))";
      max_capacitance : 0.029728;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0045762;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00505734;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00297199;
    }
  }
}
