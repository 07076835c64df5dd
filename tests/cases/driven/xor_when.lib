library (driven_case) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (ns_case_xor) {
    pin (Y) {
      direction : "output";
      function : "A^B";
      max_capacitance : 0.108;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
