/* FLANK thick-oxide cells at tt, 3.3 V, 25 C
   Written by scripts/characterize.tcl from ngspice runs on the netlists of
   signoff extract; do not edit. */
library (flank_hv_tt_3p30V_25C) {
  comment : "Driver waveform: a straight ramp from rail to rail, whose 20 to 80 percent time is the input slew";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  operating_conditions (flank_hv_tt_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : flank_hv_tt_3p30V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
    index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
    index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
  }
  lu_table_template (delay_7x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
    index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
  }
  power_lut_template (energy_7x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
    index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
  }
  lu_table_template (delay_7x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
    index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
  }
  power_lut_template (energy_7x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
    index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
  }
  cell (INV_X1) {
    area : 12.9024;
    cell_leakage_power : 0.350598;
    leakage_power () {
      value : 0.0763745;
      when : "!A";
    }
    leakage_power () {
      value : 0.624822;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00666154;
      rise_capacitance : 0.00666158;
      fall_capacitance : 0.00666149;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0283027, 0.0734513, 0.120156, 0.166184, 0.280546, 0.394614, 0.941466", \
            "0.0478515, 0.0987361, 0.145022, 0.191124, 0.305787, 0.42005, 0.967236", \
            "0.0707126, 0.142628, 0.197697, 0.243442, 0.356823, 0.470531, 1.01689", \
            "0.089193, 0.175479, 0.240979, 0.295433, 0.410308, 0.523147, 1.06784", \
            "0.130185, 0.245321, 0.330367, 0.40057, 0.546655, 0.668242, 1.20774", \
            "0.165725, 0.302808, 0.403224, 0.485215, 0.654522, 0.797443, 1.35145", \
            "0.30261, 0.506557, 0.65546, 0.775758, 1.01894, 1.21991, 1.96573" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0188546, 0.0768899, 0.141441, 0.205998, 0.367392, 0.528796, 1.30349", \
            "0.0331036, 0.0808143, 0.141409, 0.205998, 0.367394, 0.528789, 1.30351", \
            "0.0517392, 0.111428, 0.161633, 0.216775, 0.367971, 0.528803, 1.30351", \
            "0.0677479, 0.136941, 0.193493, 0.243165, 0.381516, 0.53201, 1.3035", \
            "0.103671, 0.194305, 0.263373, 0.323428, 0.452319, 0.584242, 1.30419", \
            "0.134526, 0.243703, 0.322867, 0.389864, 0.53536, 0.661579, 1.33119", \
            "0.250475, 0.421482, 0.540038, 0.634282, 0.82614, 0.990904, 1.64107" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0264093, 0.0649889, 0.105023, 0.144527, 0.242742, 0.340748, 0.810672", \
            "0.0379114, 0.0860588, 0.125786, 0.165319, 0.263688, 0.361782, 0.831837", \
            "0.0436493, 0.113318, 0.165709, 0.208701, 0.306009, 0.403584, 0.872729", \
            "0.0449102, 0.129118, 0.192253, 0.244146, 0.350357, 0.447208, 0.914798", \
            "0.0401345, 0.1527, 0.236079, 0.304274, 0.444186, 0.5608, 1.03062", \
            "0.0300675, 0.163834, 0.262571, 0.342989, 0.507095, 0.643761, 1.14982", \
            "-0.0372125, 0.160388, 0.306228, 0.424499, 0.66393, 0.861163, 1.57977" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0142018, 0.0616058, 0.114347, 0.167098, 0.298977, 0.430854, 1.06389", \
            "0.0281806, 0.0676913, 0.115333, 0.167095, 0.298982, 0.430856, 1.06391", \
            "0.047985, 0.101176, 0.142894, 0.184898, 0.303002, 0.430856, 1.06391", \
            "0.0648123, 0.12892, 0.177503, 0.218889, 0.324294, 0.441606, 1.06392", \
            "0.10275, 0.190899, 0.252846, 0.304407, 0.414592, 0.514552, 1.07394", \
            "0.135602, 0.243696, 0.317362, 0.376854, 0.501624, 0.609827, 1.1231", \
            "0.260222, 0.43419, 0.549999, 0.640028, 0.817252, 0.962625, 1.51903" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.049526, 0.0543998, 0.0557915, 0.0563704, 0.0569581, 0.0571945, 0.0575197", \
            "0.0535462, 0.0532217, 0.0540257, 0.0546818, 0.0556511, 0.0561423, 0.0569146", \
            "0.0678454, 0.0625399, 0.0603301, 0.0592925, 0.0582854, 0.057952, 0.0575599", \
            "0.0831968, 0.0751038, 0.0707052, 0.0680551, 0.0645281, 0.0627875, 0.0599319", \
            "0.125378, 0.112939, 0.104701, 0.098924, 0.0895541, 0.0838184, 0.0719833", \
            "0.168177, 0.15313, 0.142327, 0.134341, 0.120501, 0.111276, 0.0898638", \
            "0.362694, 0.341622, 0.324615, 0.310796, 0.284148, 0.264176, 0.206888" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "-0.0220337, -0.0177083, -0.0165216, -0.0160328, -0.0155429, -0.015346, -0.0150759", \
            "-0.0186347, -0.0183915, -0.0175859, -0.0170361, -0.0162887, -0.0159234, -0.0153487", \
            "-0.00465398, -0.00939281, -0.0112757, -0.0121688, -0.0131439, -0.0135678, -0.0142368", \
            "0.0106344, 0.0030724, -0.00103643, -0.00346442, -0.00672928, -0.00842931, -0.0115078", \
            "0.0528194, 0.0410816, 0.0330126, 0.0273577, 0.0183409, 0.0128662, 0.00130749", \
            "0.0956644, 0.0815193, 0.0709632, 0.0630391, 0.0493731, 0.0404095, 0.0196776", \
            "0.290375, 0.270858, 0.254607, 0.241169, 0.214734, 0.194661, 0.137724" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 25.8048;
    cell_leakage_power : 1.04374;
    leakage_power () {
      value : 1.32426;
      when : "!A";
    }
    leakage_power () {
      value : 0.763221;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00687555;
      rise_capacitance : 0.00687561;
      fall_capacitance : 0.00687549;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.112387, 0.165294, 0.213654, 0.260307, 0.48973, 1.03704", \
            "0.133496, 0.186027, 0.23422, 0.280836, 0.510311, 1.05775", \
            "0.19334, 0.249046, 0.297279, 0.343805, 0.572728, 1.12005", \
            "0.232409, 0.29332, 0.342778, 0.38924, 0.618048, 1.16516", \
            "0.255859, 0.321106, 0.372408, 0.419486, 0.648564, 1.19586", \
            "0.283052, 0.35577, 0.411276, 0.460239, 0.692957, 1.24191", \
            "0.292148, 0.370535, 0.429657, 0.480635, 0.71727, 1.27201" \
          );
        }
        rise_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.0278786, 0.0821195, 0.143927, 0.207394, 0.5294, 1.30423", \
            "0.0279036, 0.0822169, 0.143982, 0.207414, 0.529426, 1.30426", \
            "0.0350466, 0.0881926, 0.147608, 0.209633, 0.529653, 1.30424", \
            "0.0426603, 0.0968256, 0.15343, 0.213675, 0.531407, 1.30467", \
            "0.0488673, 0.104745, 0.160249, 0.219109, 0.533656, 1.30561", \
            "0.0604025, 0.11978, 0.174981, 0.232174, 0.542623, 1.31009", \
            "0.0694026, 0.132382, 0.187999, 0.244426, 0.553538, 1.319" \
          );
        }
        cell_fall (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.119221, 0.171307, 0.215039, 0.25581, 0.453169, 0.923402", \
            "0.144595, 0.19631, 0.239954, 0.280711, 0.47811, 0.948413", \
            "0.232065, 0.286933, 0.331409, 0.372368, 0.569253, 1.03915", \
            "0.312364, 0.372161, 0.418502, 0.459982, 0.657481, 1.12694", \
            "0.378124, 0.442077, 0.490774, 0.53323, 0.730864, 1.2006", \
            "0.501638, 0.572973, 0.62643, 0.671617, 0.873599, 1.34363", \
            "0.607759, 0.684702, 0.741852, 0.789797, 0.996902, 1.47176" \
          );
        }
        fall_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.0267637, 0.0729421, 0.121589, 0.171878, 0.432189, 1.06501", \
            "0.0267906, 0.0730809, 0.121675, 0.171925, 0.432176, 1.06502", \
            "0.0339872, 0.0802804, 0.126695, 0.175191, 0.432566, 1.06508", \
            "0.042113, 0.0899298, 0.134528, 0.181178, 0.435004, 1.06548", \
            "0.0489325, 0.0987633, 0.142848, 0.188025, 0.437412, 1.06659", \
            "0.0611462, 0.115772, 0.160295, 0.204433, 0.446732, 1.07013", \
            "0.0709849, 0.129716, 0.175607, 0.219645, 0.458955, 1.07776" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.0823685, 0.0843408, 0.0872347, 0.0889506, 0.0919343, 0.0932999", \
            "0.0821294, 0.0831698, 0.0856887, 0.0873888, 0.0907526, 0.0924181", \
            "0.115688, 0.109467, 0.10877, 0.109009, 0.110935, 0.112827", \
            "0.167212, 0.155473, 0.152095, 0.150726, 0.149713, 0.150613", \
            "0.219559, 0.203703, 0.198386, 0.19573, 0.19198, 0.191443", \
            "0.336642, 0.313831, 0.305346, 0.300478, 0.291258, 0.287099", \
            "0.452265, 0.42433, 0.413342, 0.406798, 0.392951, 0.385163" \
          );
        }
        fall_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.157738, 0.158127, 0.16004, 0.16116, 0.1631, 0.16402", \
            "0.156853, 0.156256, 0.157989, 0.159155, 0.161369, 0.162514", \
            "0.190355, 0.182887, 0.181753, 0.181694, 0.182752, 0.18379", \
            "0.241638, 0.228834, 0.224978, 0.223328, 0.221551, 0.221687", \
            "0.293714, 0.277108, 0.271193, 0.26823, 0.263688, 0.262408", \
            "0.410311, 0.387742, 0.378269, 0.372962, 0.362863, 0.358086", \
            "0.525577, 0.49892, 0.48663, 0.479472, 0.464543, 0.456205" \
          );
        }
      }
    }
  }
  cell (BUF_X3) {
    area : 35.4816;
    cell_leakage_power : 1.57812;
    leakage_power () {
      value : 1.98381;
      when : "!A";
    }
    leakage_power () {
      value : 1.17244;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0100599;
      rise_capacitance : 0.0100596;
      fall_capacitance : 0.0100602;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.109784, 0.161656, 0.20986, 0.2565, 0.485925, 1.03331", \
            "0.130958, 0.182392, 0.230395, 0.276988, 0.506501, 1.05404", \
            "0.189034, 0.243452, 0.291367, 0.337801, 0.566747, 1.11419", \
            "0.226485, 0.285818, 0.334785, 0.381129, 0.609867, 1.15713", \
            "0.248585, 0.312078, 0.362747, 0.409635, 0.638633, 1.18605", \
            "0.273258, 0.343917, 0.398512, 0.44713, 0.6797, 1.22908", \
            "0.28014, 0.356227, 0.41431, 0.464774, 0.701165, 1.25648" \
          );
        }
        rise_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.0284537, 0.0825187, 0.144652, 0.208276, 0.530568, 1.30546", \
            "0.0284869, 0.0826328, 0.144697, 0.208323, 0.530546, 1.30557", \
            "0.0357739, 0.0884436, 0.148202, 0.21044, 0.530863, 1.30558", \
            "0.0433834, 0.0968698, 0.153763, 0.21433, 0.532575, 1.3061", \
            "0.0495717, 0.104661, 0.160353, 0.219548, 0.534904, 1.30705", \
            "0.0611296, 0.119348, 0.174669, 0.232236, 0.54395, 1.31174", \
            "0.070309, 0.131889, 0.187554, 0.244287, 0.55475, 1.32072" \
          );
        }
        cell_fall (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.116407, 0.166673, 0.209315, 0.249214, 0.442751, 0.904077", \
            "0.141943, 0.191811, 0.234339, 0.27422, 0.467819, 0.929235", \
            "0.2285, 0.281507, 0.324856, 0.364956, 0.557975, 1.01912", \
            "0.30817, 0.365937, 0.411066, 0.451595, 0.645155, 1.10587", \
            "0.37359, 0.435333, 0.482769, 0.524243, 0.717977, 1.17887", \
            "0.496772, 0.565612, 0.617723, 0.661804, 0.859823, 1.32141", \
            "0.602923, 0.677139, 0.732909, 0.779638, 0.982612, 1.44925" \
          );
        }
        fall_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.0269268, 0.0717274, 0.119578, 0.169016, 0.424672, 1.04528", \
            "0.0269727, 0.0718825, 0.119646, 0.169087, 0.424658, 1.04538", \
            "0.0343759, 0.0791681, 0.124688, 0.172417, 0.425027, 1.0454", \
            "0.0425832, 0.0886819, 0.13239, 0.178136, 0.427388, 1.04586", \
            "0.0494606, 0.0975421, 0.140628, 0.184935, 0.429834, 1.04699", \
            "0.0617261, 0.114383, 0.157938, 0.201164, 0.439197, 1.05054", \
            "0.0717409, 0.12835, 0.172801, 0.215793, 0.451392, 1.05829" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.119453, 0.123319, 0.127933, 0.130622, 0.135185, 0.137217", \
            "0.119493, 0.121737, 0.125723, 0.128396, 0.133602, 0.136148", \
            "0.170947, 0.162324, 0.161411, 0.161857, 0.164987, 0.167923", \
            "0.249397, 0.23263, 0.227747, 0.225795, 0.224449, 0.22614", \
            "0.329083, 0.306193, 0.298418, 0.294532, 0.28901, 0.288601", \
            "0.507374, 0.474027, 0.461523, 0.454368, 0.440563, 0.434951", \
            "0.683515, 0.642405, 0.626133, 0.616483, 0.595707, 0.584922" \
          );
        }
        fall_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.236964, 0.238359, 0.2414, 0.243129, 0.246134, 0.247552", \
            "0.235939, 0.235839, 0.238613, 0.240409, 0.243885, 0.245645", \
            "0.287668, 0.277112, 0.275663, 0.275703, 0.277345, 0.279058", \
            "0.366057, 0.347417, 0.341903, 0.339592, 0.337161, 0.337502", \
            "0.445549, 0.421115, 0.412518, 0.408251, 0.401767, 0.400036", \
            "0.62339, 0.589839, 0.575877, 0.568109, 0.553448, 0.546488", \
            "0.799127, 0.759295, 0.741086, 0.730535, 0.70871, 0.696475" \
          );
        }
      }
    }
  }
  cell (BUFBD_X2) {
    area : 90.3168;
    cell_leakage_power : 115.386;
    leakage_power () {
      value : 230.009;
      when : "!A";
    }
    leakage_power () {
      value : 0.763211;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00710697;
      rise_capacitance : 0.00710703;
      fall_capacitance : 0.00710692;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.125667, 0.170115, 0.243496, 0.411842, 0.811901", \
            "0.146521, 0.190696, 0.263889, 0.432208, 0.832353", \
            "0.210631, 0.257773, 0.332052, 0.499452, 0.898769", \
            "0.252989, 0.304861, 0.38309, 0.550627, 0.949137", \
            "0.278492, 0.334065, 0.416378, 0.585153, 0.983001", \
            "0.308328, 0.370283, 0.460364, 0.634519, 1.03327", \
            "0.31871, 0.3854, 0.481668, 0.661865, 1.06436" \
          );
        }
        rise_transition (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.0377101, 0.0794612, 0.169649, 0.408674, 0.992125", \
            "0.0377334, 0.0796064, 0.169737, 0.408678, 0.992139", \
            "0.0481051, 0.0893642, 0.175064, 0.409673, 0.992195", \
            "0.0597853, 0.1024, 0.184999, 0.413193, 0.992952", \
            "0.0694184, 0.113261, 0.195253, 0.417511, 0.994194", \
            "0.0871026, 0.133506, 0.216718, 0.43122, 0.999789", \
            "0.101878, 0.150544, 0.235416, 0.446211, 1.0093" \
          );
        }
        cell_fall (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.16527, 0.218254, 0.305769, 0.505455, 0.977054", \
            "0.19022, 0.24286, 0.330216, 0.529942, 1.00163", \
            "0.289882, 0.342514, 0.428825, 0.627741, 1.09925", \
            "0.386144, 0.441209, 0.529103, 0.727786, 1.19834", \
            "0.46536, 0.522531, 0.612148, 0.809811, 1.28022", \
            "0.614213, 0.675622, 0.769915, 0.968829, 1.43777", \
            "0.741389, 0.806315, 0.904644, 1.10672, 1.57741" \
          );
        }
        fall_transition (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.0369684, 0.0825912, 0.18052, 0.4395, 1.07191", \
            "0.0370158, 0.0826888, 0.180557, 0.439527, 1.07185", \
            "0.0428157, 0.0878632, 0.182437, 0.439671, 1.07187", \
            "0.0522245, 0.0979584, 0.189321, 0.441916, 1.07195", \
            "0.0602609, 0.106794, 0.195876, 0.444373, 1.0731", \
            "0.076002, 0.124586, 0.212525, 0.452066, 1.07575", \
            "0.0891451, 0.140037, 0.228166, 0.463524, 1.08148" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.155023, 0.1516, 0.152772, 0.154366, 0.155076", \
            "0.155643, 0.150481, 0.151119, 0.152894, 0.153843", \
            "0.200366, 0.185809, 0.178523, 0.175345, 0.174415", \
            "0.265792, 0.242985, 0.228726, 0.218914, 0.214118", \
            "0.330384, 0.301516, 0.282019, 0.26651, 0.257411", \
            "0.471622, 0.433319, 0.404372, 0.378377, 0.360338", \
            "0.608621, 0.564253, 0.527084, 0.492832, 0.466268" \
          );
        }
        fall_power (energy_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.206784, 0.209254, 0.216027, 0.221924, 0.225493", \
            "0.205458, 0.206517, 0.213127, 0.219354, 0.223217", \
            "0.235392, 0.228602, 0.230208, 0.235481, 0.240046", \
            "0.28957, 0.274481, 0.269748, 0.271145, 0.274874", \
            "0.345448, 0.324265, 0.314312, 0.311636, 0.313659", \
            "0.471891, 0.440847, 0.421066, 0.409784, 0.406933", \
            "0.597086, 0.559399, 0.53116, 0.512211, 0.504061" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 6.4512;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (FILL) {
    area : 3.2256;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
