  cell (ns_mux2i_gdi_1) {
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0036;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0041;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0032;
    }
  }
