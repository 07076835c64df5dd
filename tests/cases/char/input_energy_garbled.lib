/* the S groups of ns_mux2i_gdi_1 with one rise_power entry garbled */
library (ns_case) {
  cell (ns_mux2i_gdi_1) {
    pin (S) {
      direction : "input";
      capacitance : 0.0008;
      internal_power () {
        when : "A0&A1";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000353891, x, -0.000292648, -0.000275846, -0.000269894, -0.000261084, -0.000253134" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "8.0346e-05, 7.18026e-05, 7.32222e-05, 8.52875e-05, 0.000109817, 0.000104709, 7.41137e-05" \
          );
        }
      }
    }
  }
}
