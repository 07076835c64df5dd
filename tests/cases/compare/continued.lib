library (case) {
  cell (x) {
    statetable ("CLK GATE", "int") {
      table : "L L : - : L ,\
               H - : - : N ";
    }
    area : 1.0;
  }
}
