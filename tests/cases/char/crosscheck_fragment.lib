  cell (ns_mux2_tg_1) {
    area : 18.144;
    pin (X) {
      direction : "output";
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10712, 0.207848, 0.275349, 0.38674, 0.573109, 0.883648, 1.40118", \
            "0.141635, 0.242248, 0.309796, 0.421235, 0.607636, 0.918194, 1.43573", \
            "0.178175, 0.27874, 0.34634, 0.457839, 0.644293, 0.954887, 1.47245", \
            "0.24051, 0.342313, 0.409839, 0.521324, 0.707804, 1.01843, 1.53602", \
            "0.328175, 0.435066, 0.502544, 0.613901, 0.800137, 1.11064, 1.62816", \
            "0.444116, 0.564675, 0.63166, 0.742652, 0.92883, 1.23909, 1.75623", \
            "0.593001, 0.743681, 0.811422, 0.921735, 1.10719, 1.41704, 1.93407" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253631, 0.160058, 0.256287, 0.415597, 0.682398, 1.1271, 1.86829", \
            "0.0254679, 0.160059, 0.25629, 0.415605, 0.68241, 1.12711, 1.86829", \
            "0.0260355, 0.160074, 0.256289, 0.415605, 0.68241, 1.12711, 1.86829", \
            "0.0315521, 0.16046, 0.256372, 0.415612, 0.682412, 1.12711, 1.86829", \
            "0.0436203, 0.163049, 0.257886, 0.416422, 0.682679, 1.12711, 1.86829", \
            "0.0641869, 0.170276, 0.261534, 0.418754, 0.68442, 1.12818, 1.86861", \
            "0.0955263, 0.192739, 0.27415, 0.424702, 0.687955, 1.13097, 1.87052" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112474, 0.201472, 0.258958, 0.35369, 0.512105, 0.776007, 1.21577", \
            "0.14371, 0.232676, 0.290191, 0.384943, 0.54337, 0.807279, 1.24704", \
            "0.17891, 0.267979, 0.325549, 0.420349, 0.578811, 0.842741, 1.28252", \
            "0.23911, 0.330295, 0.387826, 0.482618, 0.641091, 0.905036, 1.34482", \
            "0.322025, 0.41905, 0.476858, 0.571866, 0.73003, 0.993784, 1.43346", \
            "0.427336, 0.537655, 0.595435, 0.690046, 0.848459, 1.11245, 1.55158", \
            "0.552117, 0.690407, 0.750309, 0.844789, 1.00249, 1.26582, 1.70524" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246471, 0.130906, 0.207306, 0.334177, 0.546807, 0.901231, 1.49198", \
            "0.0247438, 0.130914, 0.207303, 0.334179, 0.546806, 0.901238, 1.49199", \
            "0.0251326, 0.130945, 0.207313, 0.334177, 0.546807, 0.901239, 1.49199", \
            "0.0303354, 0.131793, 0.207526, 0.334201, 0.54681, 0.901241, 1.49199", \
            "0.0414791, 0.136008, 0.210368, 0.335751, 0.547485, 0.901251, 1.49199", \
            "0.0614815, 0.145401, 0.215826, 0.339288, 0.550353, 0.903314, 1.49288", \
            "0.0933492, 0.170144, 0.231799, 0.347849, 0.554914, 0.907027, 1.49597" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0046;
    }
  }
