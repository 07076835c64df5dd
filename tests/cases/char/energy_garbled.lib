/* a copy of a characterised fragment with one rise_power entry garbled */
  cell (ns_mux2i_gdi_1) {
    area : 9.072;
    cell_leakage_power : 519.644;
    leakage_power () {
      value : 465.564;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 55.5285;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 991.77;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1962.02;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 93.6722;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 93.6721;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 75.8373;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 419.092;
      when : "A0&A1&S";
    }
    pin (Y) {
      direction : "output";
      function : "!((!S&A0)|(S&A1))";
      max_capacitance : 0.029728;
      max_transition : 2.5074;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.331406, 0.980256, 1.35286, 1.91779, 2.7879, 4.12661, 6.19369", \
            "0.321471, 0.968239, 1.34083, 1.90604, 2.77653, 4.11558, 6.18293", \
            "0.323624, 0.966828, 1.3389, 1.90396, 2.77461, 4.11395, 6.18159", \
            "0.338543, 0.973381, 1.34392, 1.90803, 2.77839, 4.11796, 6.18611", \
            "0.375727, 0.998306, 1.36573, 1.92737, 2.79621, 4.13538, 6.20403", \
            "0.420205, 1.06331, 1.42454, 1.98087, 2.84584, 4.1829, 6.25128", \
            "0.487621, 1.17107, 1.55011, 2.11056, 2.96747, 4.29852, 6.36411" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.362216, 1.1517, 1.61763, 2.32898, 3.42972, 5.12873, 7.75884", \
            "0.36218, 1.15184, 1.61776, 2.32908, 3.42979, 5.12878, 7.75887", \
            "0.361782, 1.15207, 1.61799, 2.32929, 3.42996, 5.12892, 7.75898", \
            "0.366967, 1.15286, 1.61871, 2.32992, 3.4305, 5.12937, 7.75936", \
            "0.404274, 1.1573, 1.62139, 2.33195, 3.43212, 5.1307, 7.76047", \
            "0.482725, 1.19705, 1.64437, 2.34166, 3.43748, 5.13459, 7.76354", \
            "0.579502, 1.31381, 1.73985, 2.41057, 3.47539, 5.14966, 7.77287" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0419392, 0.0948834, 0.129215, 0.18583, 0.280526, 0.438287, 0.701184", \
            "0.0807114, 0.134427, 0.168782, 0.225412, 0.32012, 0.477889, 0.740791", \
            "0.111052, 0.172291, 0.206628, 0.263226, 0.357916, 0.515677, 0.778573", \
            "0.155847, 0.242174, 0.280803, 0.337508, 0.432089, 0.589786, 0.852642", \
            "0.218127, 0.346028, 0.403657, 0.479034, 0.578827, 0.736292, 0.998984", \
            "0.29776, 0.488347, 0.576292, 0.690822, 0.838562, 1.02609, 1.28926", \
            "0.385053, 0.66821, 0.803045, 0.979441, 1.20647, 1.49182, 1.84786" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141963, 0.0782274, 0.124242, 0.200713, 0.328905, 0.542591, 0.898747", \
            "0.0165623, 0.0783468, 0.124265, 0.200718, 0.328908, 0.542592, 0.898747", \
            "0.0235829, 0.0806662, 0.124791, 0.200772, 0.328911, 0.542596, 0.898751", \
            "0.0352625, 0.101025, 0.137936, 0.205619, 0.32914, 0.542607, 0.898755", \
            "0.0544064, 0.15148, 0.193806, 0.250016, 0.352976, 0.547073, 0.898757", \
            "0.0868862, 0.234358, 0.297083, 0.374442, 0.471347, 0.624312, 0.926122", \
            "0.146211, 0.370539, 0.466069, 0.582216, 0.723588, 0.897008, 1.13217" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386296, 0.132759, 0.197429, 0.304276, 0.483104, 0.781098, 1.27772", \
            "0.0761824, 0.171116, 0.23587, 0.342792, 0.521679, 0.819716, 1.31637", \
            "0.104117, 0.207607, 0.272371, 0.379314, 0.558225, 0.85628, 1.35295", \
            "0.144824, 0.279348, 0.344222, 0.451176, 0.630098, 0.928169, 1.42485", \
            "0.200503, 0.396985, 0.481585, 0.592941, 0.77198, 1.07007, 1.56676", \
            "0.271564, 0.557511, 0.684105, 0.845773, 1.05201, 1.3507, 1.84745", \
            "0.354566, 0.764798, 0.952871, 1.1959, 1.50599, 1.89466, 2.405" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183806, 0.15207, 0.245443, 0.399874, 0.658468, 1.08947, 1.80781", \
            "0.0222287, 0.152075, 0.245435, 0.399873, 0.658471, 1.08947, 1.8078", \
            "0.030974, 0.152497, 0.245453, 0.39988, 0.658473, 1.08947, 1.8078", \
            "0.0447388, 0.167581, 0.25064, 0.399918, 0.658478, 1.08948, 1.80781", \
            "0.0663839, 0.227288, 0.296676, 0.42393, 0.662061, 1.08948, 1.80781", \
            "0.103977, 0.337457, 0.428063, 0.542929, 0.738374, 1.11348, 1.80781", \
            "0.178509, 0.51009, 0.643425, 0.808033, 1.015, 1.31595, 1.90199" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.175998, 0.583271, 0.809559, 1.15095, 1.67457, 2.47689, 3.71063", \
            "0.171157, 0.577937, 0.804704, 1.14652, 1.67048, 2.47307, 3.70701", \
            "0.176912, 0.581469, 0.808504, 1.15072, 1.67513, 2.47815, 3.71251", \
            "0.190113, 0.594779, 0.821909, 1.16466, 1.6899, 2.49391, 3.72932", \
            "0.200414, 0.62885, 0.855719, 1.19888, 1.72534, 2.53118, 3.76881", \
            "0.208866, 0.684844, 0.927186, 1.27436, 1.80232, 2.61087, 3.85245", \
            "0.213931, 0.742989, 1.01323, 1.4009, 1.96019, 2.7767, 4.02433" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.176989, 0.653576, 0.930381, 1.35194, 2.0027, 3.00439, 4.54989", \
            "0.177155, 0.653832, 0.930572, 1.35208, 2.0028, 3.00447, 4.54995", \
            "0.181798, 0.654512, 0.931079, 1.35246, 2.0031, 3.0047, 4.55015", \
            "0.204291, 0.657583, 0.933077, 1.35385, 2.00412, 3.00549, 4.55079", \
            "0.245565, 0.681238, 0.945586, 1.35977, 2.00781, 3.00808, 4.55275", \
            "0.296707, 0.759581, 1.00907, 1.4022, 2.02839, 3.01796, 4.55912", \
            "0.38335, 0.883396, 1.15368, 1.54243, 2.13834, 3.08549, 4.58884" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.327288, 0.975253, 1.34739, 1.91195, 2.78181, 4.12038, 6.18743", \
            "0.375591, 1.02178, 1.3938, 1.95854, 2.82872, 4.16763, 6.23492", \
            "0.426253, 1.07132, 1.44304, 2.0076, 2.87782, 4.21687, 6.28435", \
            "0.531121, 1.17374, 1.54484, 2.10891, 2.97887, 4.31793, 6.3856", \
            "0.748695, 1.38524, 1.7548, 2.31765, 3.18674, 4.52541, 6.59317", \
            "1.19357, 1.81621, 2.18195, 2.74126, 3.60758, 4.94451, 7.01162", \
            "2.09651, 2.68659, 3.04456, 3.59584, 4.45465, 5.78565, 7.8491" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.362181, 1.15176, 1.61772, 2.32908, 3.42982, 5.12883, 7.75892", \
            "0.362164, 1.15184, 1.61779, 2.32914, 3.42986, 5.12885, 7.75891", \
            "0.362162, 1.15193, 1.61786, 2.32919, 3.42991, 5.1289, 7.75895", \
            "0.362251, 1.15204, 1.61806, 2.32939, 3.43007, 5.12904, 7.75908", \
            "0.362501, 1.15268, 1.61864, 2.32995, 3.4306, 5.12948, 7.75948", \
            "0.366017, 1.15462, 1.62051, 2.33164, 3.4321, 5.13086, 7.7607", \
            "0.42572, 1.16405, 1.62743, 2.33711, 3.43665, 5.13474, 7.7641" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181682, 0.588218, 0.814502, 1.15593, 1.67962, 2.48203, 3.71585", \
            "0.230635, 0.636312, 0.862893, 1.20461, 1.7285, 2.53103, 3.76493", \
            "0.281879, 0.686432, 0.913046, 1.25492, 1.77899, 2.58169, 3.81571", \
            "0.386979, 0.788878, 1.01535, 1.35726, 1.88155, 2.68455, 3.91889", \
            "0.602448, 0.997789, 1.22354, 1.56527, 2.08979, 2.89335, 4.12844", \
            "1.03668, 1.41944, 1.643, 1.9833, 2.50739, 3.31151, 4.54792", \
            "1.8634, 2.26609, 2.48427, 2.81995, 3.34105, 4.1442, 5.38172" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177009, 0.653679, 0.930473, 1.35202, 2.00277, 3.00445, 4.54994", \
            "0.177, 0.65375, 0.930525, 1.35204, 2.00278, 3.00444, 4.54994", \
            "0.177301, 0.653907, 0.930613, 1.35211, 2.00281, 3.00448, 4.54996", \
            "0.178136, 0.654262, 0.930943, 1.35231, 2.003, 3.00464, 4.55009", \
            "0.182372, 0.655633, 0.931934, 1.35316, 2.0037, 3.00517, 4.55053", \
            "0.224336, 0.661227, 0.935894, 1.35601, 2.00585, 3.00687, 4.55194", \
            "0.365738, 0.711265, 0.960454, 1.36833, 2.01359, 3.01242, 4.55618" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0418744, 0.136331, 0.200966, 0.307772, 0.486564, 0.784532, 1.28114", \
            "0.0700574, 0.164686, 0.229489, 0.336427, 0.51531, 0.813334, 1.30997", \
            "0.087814, 0.182663, 0.247449, 0.354408, 0.533322, 0.831372, 1.32803", \
            "0.111905, 0.207439, 0.272356, 0.379265, 0.55815, 0.856196, 1.35286", \
            "0.141466, 0.240081, 0.304778, 0.411765, 0.590741, 0.888688, 1.3853", \
            "0.173705, 0.28152, 0.346225, 0.453112, 0.631948, 0.930017, 1.42656", \
            "0.202251, 0.330495, 0.396225, 0.504396, 0.684256, 0.982501, 1.47905" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183709, 0.152066, 0.245437, 0.39987, 0.658469, 1.08947, 1.8078", \
            "0.0196103, 0.152068, 0.24544, 0.399873, 0.658468, 1.08947, 1.8078", \
            "0.021828, 0.152357, 0.245508, 0.399875, 0.65847, 1.08947, 1.8078", \
            "0.0267378, 0.153063, 0.246091, 0.400212, 0.658494, 1.08947, 1.8078", \
            "0.0353676, 0.15412, 0.246916, 0.400962, 0.659122, 1.08973, 1.8078", \
            "0.0488033, 0.158383, 0.249356, 0.402585, 0.66028, 1.09052, 1.80833", \
            "0.0686317, 0.172524, 0.258683, 0.409569, 0.665377, 1.0935, 1.80974" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0482527, 0.101294, 0.135623, 0.192232, 0.286922, 0.44468, 0.707575", \
            "0.0796675, 0.133425, 0.167792, 0.224426, 0.319133, 0.476902, 0.739804", \
            "0.101379, 0.157504, 0.191833, 0.248412, 0.343086, 0.500834, 0.763724", \
            "0.131664, 0.191309, 0.22597, 0.282936, 0.377457, 0.535083, 0.797897", \
            "0.172922, 0.239328, 0.274059, 0.330791, 0.425681, 0.583635, 0.846205", \
            "0.229681, 0.308755, 0.34463, 0.401626, 0.496365, 0.654128, 0.917179", \
            "0.309607, 0.410187, 0.450313, 0.509962, 0.606703, 0.765754, 1.0289" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141015, 0.0782238, 0.124234, 0.200716, 0.328905, 0.542589, 0.898747", \
            "0.0159455, 0.0783142, 0.124264, 0.200716, 0.328905, 0.542592, 0.898747", \
            "0.0193024, 0.0794933, 0.124784, 0.200785, 0.32891, 0.542592, 0.898749", \
            "0.025138, 0.0819104, 0.126674, 0.202077, 0.32956, 0.542615, 0.898751", \
            "0.0337931, 0.0862954, 0.129114, 0.203824, 0.3312, 0.544002, 0.899348", \
            "0.0467607, 0.09665, 0.136084, 0.207781, 0.333392, 0.545917, 0.901015", \
            "0.0666535, 0.11912, 0.154509, 0.221604, 0.343276, 0.552414, 0.904912" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000927123, -0.000781124, -0.000770922, -0.000764328, -0.000760143, -0.00075756, -0.000755987", \
            "-0.000995426, -0.000817247, -0.000795807, -0.000780716, -0.000770553, -0.000764022, -0.000759938", \
            "-0.000995469, -0.000837453, -0.00081118, -0.000791588, -0.000777806, -0.000768671, -0.000762836", \
            "-0.000936801, -0.000855186, -0.000827149, -0.000804199, -0.000786872, -0.000774773, -0.000766757", \
            "-0.000716932, -0.0008396, -0.000822591, -0.000804506, -0.000788704, -0.000776608, -0.000768123", \
            "-7.12361e-05, -0.000660274, -0.000698207, -0.000717811, -0.000728083, -0.000734368, -0.000739108", \
            "0.00166666, 0.000184264, -4.76447e-05, -0.000221031, -0.000351141, -0.000451958, -0.000532626" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "x, 0.0243307, 0.0244109, 0.0241793, 0.0230017, 0.0137307, 0", \
            "0.0237759, 0.0242599, 0.0243296, 0.0240932, 0.0229031, 0.0133319, 0", \
            "0.0238697, 0.0242506, 0.0242922, 0.0240333, 0.0228143, 0.0128685, 0", \
            "0.024185, 0.0243485, 0.0243199, 0.0239907, 0.0226827, 0.0118641, -1.00974e-16", \
            "0.0250134, 0.0247231, 0.0245581, 0.0240706, 0.0225341, 0.00959373, 0", \
            "0.026924, 0.0257348, 0.025298, 0.0244859, 0.0224022, 0.00375033, 0", \
            "0.0305409, 0.0282106, 0.0272039, 0.0256665, 0.0218498, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112554, 0.0118974, 0.0121066, 0.0122967, 0.0123877, 0.0121859, 0.0111233", \
            "0.0112849, 0.0118397, 0.0120519, 0.012249, 0.0123443, 0.0121412, 0.0110631", \
            "0.0114387, 0.0118431, 0.0120408, 0.0122298, 0.012319, 0.0121069, 0.0110055", \
            "0.0118631, 0.0119598, 0.0121072, 0.0122556, 0.0123125, 0.0120671, 0.0109056", \
            "0.0129097, 0.012402, 0.0124164, 0.0124495, 0.0124066, 0.0120626, 0.0107478", \
            "0.0150604, 0.0136484, 0.0133653, 0.0131174, 0.0128155, 0.0122122, 0.0105134", \
            "0.0190173, 0.0167986, 0.015929, 0.0150406, 0.0140987, 0.0128017, 0.010133" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00383924, 0.00403446, 0.00405142, 0.00406263, 0.00406962, 0.00407346, 0.00407022", \
            "0.00374212, 0.00396476, 0.00400015, 0.00402697, 0.00404598, 0.00405834, 0.00406014", \
            "0.00373217, 0.00392844, 0.00397027, 0.00400422, 0.00402978, 0.00404742, 0.00405234", \
            "0.00376771, 0.00389065, 0.00393458, 0.00397432, 0.00400685, 0.00403097, 0.00403949", \
            "0.00394242, 0.00388484, 0.00391527, 0.00395059, 0.00398465, 0.00401297, 0.00402065", \
            "0.00459698, 0.00406053, 0.00402794, 0.00401769, 0.00402173, 0.00403229, 0.00400541", \
            "0.00664902, 0.00500823, 0.00475451, 0.00455875, 0.00441161, 0.00430385, 0.00392201" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112946, 0.0118754, 0.0120748, 0.0122575, 0.0123431, 0.0121371, 0.0110703", \
            "0.01125, 0.0117743, 0.0119807, 0.0121714, 0.0122614, 0.0120512, 0.0109546", \
            "0.0112549, 0.0117138, 0.011913, 0.0121009, 0.0121885, 0.0119696, 0.0108393", \
            "0.0113499, 0.011663, 0.0118318, 0.0119962, 0.0120641, 0.011817, 0.0106084", \
            "0.0117561, 0.0117307, 0.011813, 0.0118966, 0.0118883, 0.0115503, 0.0101446", \
            "0.0129837, 0.0122691, 0.0121339, 0.011991, 0.0117475, 0.011124, 0.00919032", \
            "0.0160944, 0.0140585, 0.0134704, 0.0127929, 0.0119013, 0.0103183, 0.00731814" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233948, 0.0239216, 0.023984, 0.0237352, 0.0225439, 0.0132954, 0", \
            "0.0233313, 0.0238012, 0.0238488, 0.0235869, 0.0223616, 0.0124704, 1.00974e-16", \
            "0.0232943, 0.0237243, 0.0237524, 0.0234663, 0.022193, 0.0115874, 0", \
            "0.0232823, 0.0236237, 0.0236117, 0.0232695, 0.0218787, 0.00962516, 0", \
            "0.023435, 0.0235617, 0.0234533, 0.0229768, 0.0212866, 0.00479741, 0", \
            "0.0241217, 0.023764, 0.0234221, 0.0225995, 0.0199551, 0, 0", \
            "0.026018, 0.0245968, 0.0237014, 0.0218443, 0.0120312, 0, -5.04871e-17" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000482422, -0.000298238, -0.000291535, -0.00028802, -0.000286146, -0.000285137, -0.00028458", \
            "-0.000585722, -0.000347292, -0.000322915, -0.000307413, -0.000297887, -0.000292194, -0.000288812", \
            "-0.00060704, -0.000375924, -0.000342819, -0.000320294, -0.000305861, -0.000297033, -0.000291725", \
            "-0.000601893, -0.000409145, -0.00036825, -0.000337745, -0.000316977, -0.000303846, -0.000295831", \
            "-0.000551529, -0.000441264, -0.000397233, -0.000359981, -0.000332079, -0.00031335, -0.000301582", \
            "-0.000411702, -0.000458873, -0.000421699, -0.000383725, -0.00035074, -0.000325972, -0.000309444", \
            "-8.90182e-05, -0.000432361, -0.000420325, -0.00039562, -0.000366512, -0.00033984, -0.000319167" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00379928, 0.0040529, 0.00406236, 0.0040652, 0.00406509, 0.00406365, 0.00405705", \
            "0.00366962, 0.00394813, 0.00399165, 0.00402129, 0.00403917, 0.00404865, 0.00404781", \
            "0.00364498, 0.00389673, 0.00394962, 0.00399086, 0.00401925, 0.00403641, 0.00403989", \
            "0.00364351, 0.00384282, 0.0038999, 0.00395051, 0.00399021, 0.00401757, 0.00402693", \
            "0.00368132, 0.00379652, 0.00385001, 0.00390398, 0.00395241, 0.00399021, 0.00400569", \
            "0.0037916, 0.00377361, 0.00381278, 0.00386043, 0.00391029, 0.00395541, 0.00396897", \
            "0.00405129, 0.00380355, 0.00381163, 0.00383781, 0.00387633, 0.00391917, 0.00386829" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0046291;
      rise_capacitance : 0.0046291;
      fall_capacitance : 0.00389853;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00484008;
      rise_capacitance : 0.00406176;
      fall_capacitance : 0.00484008;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00307118;
      rise_capacitance : 0.00307002;
      fall_capacitance : 0.00307118;
      max_transition : 2.5074;
    }
  }
