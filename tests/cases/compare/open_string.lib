library (case) {
  cell (x) {
    comment : "open
  }
}
