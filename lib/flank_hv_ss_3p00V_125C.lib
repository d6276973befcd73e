/* FLANK thick-oxide cells at ss, 3 V, 125 C
   Written by scripts/characterize.tcl from ngspice runs on the netlists of
   signoff extract; do not edit. */
library (flank_hv_ss_3p00V_125C) {
  comment : "Driver waveform: a straight ramp from rail to rail, whose 20 to 80 percent time is the input slew";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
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
  operating_conditions (flank_hv_ss_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : flank_hv_ss_3p00V_125C;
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
    cell_leakage_power : 54.8598;
    leakage_power () {
      value : 11.2882;
      when : "!A";
    }
    leakage_power () {
      value : 98.4315;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00711612;
      rise_capacitance : 0.00711616;
      fall_capacitance : 0.00711608;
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
            "0.0489458, 0.118561, 0.190795, 0.262247, 0.440126, 0.617697, 1.46936", \
            "0.0715233, 0.141074, 0.214026, 0.286078, 0.464762, 0.642708, 1.49486", \
            "0.0969686, 0.190368, 0.263642, 0.335113, 0.513423, 0.691348, 1.54363", \
            "0.116251, 0.22785, 0.314848, 0.386829, 0.564102, 0.741535, 1.59316", \
            "0.15604, 0.302712, 0.416289, 0.510772, 0.703929, 0.879819, 1.72789", \
            "0.187819, 0.361403, 0.494355, 0.604585, 0.832592, 1.02117, 1.86553", \
            "0.296068, 0.553015, 0.747472, 0.90645, 1.23158, 1.50313, 2.50135" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0362131, 0.127105, 0.228235, 0.329376, 0.582231, 0.835091, 2.04881", \
            "0.0468851, 0.127073, 0.228236, 0.329379, 0.582235, 0.835095, 2.04881", \
            "0.0725539, 0.149956, 0.236132, 0.330697, 0.582238, 0.835091, 2.04882", \
            "0.0918621, 0.183667, 0.26171, 0.347566, 0.583488, 0.8351, 2.04883", \
            "0.136019, 0.251194, 0.34609, 0.426372, 0.631452, 0.856431, 2.04882", \
            "0.173889, 0.309071, 0.415993, 0.508628, 0.708748, 0.915955, 2.04919", \
            "0.31227, 0.519265, 0.670025, 0.793701, 1.05548, 1.28402, 2.26096" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0455795, 0.104817, 0.166634, 0.227786, 0.380015, 0.531985, 1.26085", \
            "0.0655166, 0.126658, 0.18906, 0.250684, 0.403542, 0.555798, 1.28506", \
            "0.0840854, 0.170714, 0.236359, 0.297466, 0.449921, 0.602085, 1.33124", \
            "0.0955343, 0.201023, 0.281444, 0.346678, 0.498156, 0.64983, 1.37823", \
            "0.113944, 0.255013, 0.362592, 0.450803, 0.629889, 0.781373, 1.50617", \
            "0.12423, 0.292154, 0.419599, 0.523975, 0.736824, 0.912043, 1.63694", \
            "0.135782, 0.385997, 0.574978, 0.728853, 1.04102, 1.29842, 2.22961" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0281643, 0.102713, 0.18569, 0.268678, 0.476158, 0.683647, 1.6796", \
            "0.0393871, 0.102909, 0.185692, 0.268679, 0.476163, 0.683652, 1.67959", \
            "0.0647573, 0.130236, 0.1973, 0.272477, 0.476167, 0.683649, 1.6796", \
            "0.0849108, 0.164629, 0.227778, 0.294207, 0.481031, 0.683658, 1.6796", \
            "0.130095, 0.236603, 0.317573, 0.385638, 0.543155, 0.718974, 1.67962", \
            "0.168645, 0.297225, 0.391791, 0.470495, 0.635092, 0.792844, 1.6869", \
            "0.309698, 0.51406, 0.657068, 0.770779, 1.00135, 1.19553, 1.96665" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0473803, 0.0510303, 0.05183, 0.0521441, 0.0524499, 0.0525694, 0.0527241", \
            "0.0464968, 0.0484815, 0.0497905, 0.050517, 0.0513897, 0.0517741, 0.0522986", \
            "0.0519071, 0.0504709, 0.0504661, 0.0506978, 0.0512269, 0.051565, 0.0521458", \
            "0.0585004, 0.0549732, 0.0536155, 0.0530463, 0.0526015, 0.0525182, 0.0525381", \
            "0.0774497, 0.070552, 0.0665426, 0.0640287, 0.0605249, 0.0587112, 0.0556174", \
            "0.0970739, 0.0880764, 0.0822077, 0.0781898, 0.0719086, 0.0682206, 0.060993", \
            "0.187442, 0.173508, 0.162782, 0.154477, 0.13942, 0.128875, 0.102171" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "-0.0152315, -0.0119819, -0.0112099, -0.0109035, -0.0105964, -0.0104768, -0.0103146", \
            "-0.0164785, -0.0143063, -0.0130341, -0.0123475, -0.0115272, -0.011159, -0.010611", \
            "-0.0113246, -0.0123207, -0.0121792, -0.0119226, -0.0114356, -0.0111472, -0.010636", \
            "-0.00474887, -0.0078074, -0.00894538, -0.00941942, -0.00983195, -0.00995846, -0.0100866", \
            "0.0142871, 0.00803138, 0.00426388, 0.00190494, -0.00140927, -0.00318417, -0.00645717", \
            "0.0340088, 0.025881, 0.0203155, 0.0164601, 0.0104222, 0.00684312, -0.000469615", \
            "0.1247, 0.112409, 0.102522, 0.0946596, 0.0800665, 0.0697261, 0.043365" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 25.8048;
    cell_leakage_power : 163.533;
    leakage_power () {
      value : 206.447;
      when : "!A";
    }
    leakage_power () {
      value : 120.619;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00659329;
      rise_capacitance : 0.00659364;
      fall_capacitance : 0.00659294;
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
            "0.16726, 0.250301, 0.32561, 0.398152, 0.755133, 1.60746", \
            "0.189644, 0.27242, 0.347669, 0.420218, 0.777232, 1.62963", \
            "0.274656, 0.359153, 0.433964, 0.506238, 0.863141, 1.71562", \
            "0.3428, 0.433766, 0.509998, 0.582548, 0.939463, 1.79173", \
            "0.391, 0.487526, 0.565409, 0.638207, 0.995193, 1.84725", \
            "0.467325, 0.573984, 0.656423, 0.730888, 1.08899, 1.94168", \
            "0.52062, 0.635167, 0.722108, 0.798666, 1.16055, 2.01446" \
          );
        }
        rise_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.0431647, 0.128347, 0.225249, 0.324623, 0.828979, 2.04281", \
            "0.0431741, 0.128406, 0.225276, 0.324635, 0.828995, 2.04279", \
            "0.0493078, 0.132624, 0.227168, 0.325473, 0.829025, 2.04284", \
            "0.0586472, 0.142256, 0.23367, 0.330092, 0.830088, 2.04286", \
            "0.0661608, 0.151141, 0.239964, 0.334273, 0.831664, 2.04319", \
            "0.0800902, 0.168881, 0.255387, 0.346517, 0.83665, 2.04533", \
            "0.0917062, 0.184399, 0.27028, 0.359694, 0.844917, 2.04909" \
          );
        }
        cell_fall (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.182885, 0.263776, 0.331825, 0.395225, 0.701574, 1.43116", \
            "0.206187, 0.286777, 0.35479, 0.418191, 0.724541, 1.45416", \
            "0.300884, 0.38272, 0.450569, 0.51387, 0.820146, 1.54963", \
            "0.387387, 0.475171, 0.545138, 0.609326, 0.916253, 1.64524", \
            "0.45522, 0.54807, 0.619814, 0.684385, 0.991995, 1.72093", \
            "0.577029, 0.679474, 0.756193, 0.822873, 1.13153, 1.86163", \
            "0.676308, 0.786511, 0.867987, 0.937222, 1.25022, 1.98066" \
          );
        }
        fall_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.0420277, 0.114934, 0.192097, 0.271432, 0.681075, 1.67656", \
            "0.0420395, 0.115003, 0.192138, 0.271453, 0.681097, 1.67657", \
            "0.0474714, 0.11921, 0.194326, 0.272714, 0.681215, 1.6766", \
            "0.0566146, 0.129754, 0.202843, 0.279409, 0.683062, 1.67662", \
            "0.0641798, 0.138811, 0.209807, 0.284341, 0.685618, 1.67733", \
            "0.0784351, 0.157693, 0.227085, 0.298538, 0.690945, 1.68021", \
            "0.0902245, 0.174004, 0.243776, 0.313855, 0.699862, 1.68394" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.0660706, 0.0689902, 0.0712762, 0.0725144, 0.0745639, 0.0754374", \
            "0.064645, 0.066789, 0.0690218, 0.0702953, 0.0724865, 0.0734425", \
            "0.076581, 0.0746882, 0.0754786, 0.0763136, 0.0784844, 0.0797968", \
            "0.0996807, 0.0941759, 0.0933457, 0.0933474, 0.0944883, 0.0957321", \
            "0.123857, 0.115748, 0.113689, 0.112982, 0.112847, 0.113658", \
            "0.1789, 0.166374, 0.162245, 0.160214, 0.157342, 0.156795", \
            "0.233755, 0.217835, 0.212136, 0.20904, 0.203676, 0.201587" \
          );
        }
        fall_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.04, 0.06, 0.16, 0.4");
          values ( \
            "0.123067, 0.126103, 0.127907, 0.128935, 0.130722, 0.131543", \
            "0.122799, 0.123751, 0.125527, 0.126588, 0.128483, 0.129372", \
            "0.134229, 0.131575, 0.132114, 0.132802, 0.134697, 0.135851", \
            "0.156946, 0.15081, 0.149753, 0.149635, 0.150454, 0.151537", \
            "0.180688, 0.172106, 0.169806, 0.168966, 0.168532, 0.169171", \
            "0.234972, 0.222376, 0.217932, 0.215742, 0.212522, 0.211788", \
            "0.289239, 0.273717, 0.267606, 0.264313, 0.258538, 0.256262" \
          );
        }
      }
    }
  }
  cell (BUF_X3) {
    area : 35.4816;
    cell_leakage_power : 246.923;
    leakage_power () {
      value : 310.464;
      when : "!A";
    }
    leakage_power () {
      value : 183.382;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00963245;
      rise_capacitance : 0.00963222;
      fall_capacitance : 0.00963267;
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
            "0.163256, 0.244576, 0.31959, 0.392081, 0.749078, 1.60144", \
            "0.18574, 0.266755, 0.341691, 0.41419, 0.771275, 1.62368", \
            "0.269318, 0.352, 0.426488, 0.498688, 0.855537, 1.7082", \
            "0.335438, 0.424123, 0.499758, 0.57213, 0.92897, 1.78135", \
            "0.382049, 0.476029, 0.553136, 0.625693, 0.982533, 1.83468", \
            "0.455415, 0.559099, 0.640418, 0.714483, 1.07247, 1.92532", \
            "0.506178, 0.617435, 0.703014, 0.779025, 1.14072, 1.99489" \
          );
        }
        rise_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.044138, 0.129022, 0.226427, 0.3261, 0.830833, 2.04477", \
            "0.0441503, 0.129086, 0.226454, 0.32611, 0.83083, 2.04473", \
            "0.0506056, 0.133423, 0.2284, 0.326962, 0.830872, 2.04471", \
            "0.05993, 0.142572, 0.234473, 0.331335, 0.831963, 2.04482", \
            "0.0674675, 0.1512, 0.240488, 0.335305, 0.833521, 2.04519", \
            "0.0813888, 0.16884, 0.255503, 0.347114, 0.838571, 2.04734", \
            "0.0930976, 0.184011, 0.269937, 0.35989, 0.846952, 2.05119" \
          );
        }
        cell_fall (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.178995, 0.256995, 0.323375, 0.385465, 0.686278, 1.40276", \
            "0.202383, 0.280064, 0.346395, 0.408477, 0.709332, 1.42584", \
            "0.296332, 0.375447, 0.441683, 0.503676, 0.804255, 1.52079", \
            "0.381831, 0.466522, 0.534717, 0.597517, 0.898797, 1.61475", \
            "0.449087, 0.538648, 0.608545, 0.671689, 0.973456, 1.68945", \
            "0.570137, 0.668995, 0.743699, 0.80887, 1.1117, 1.82887", \
            "0.669198, 0.775425, 0.854795, 0.922401, 1.22953, 1.94715" \
          );
        }
        fall_transition (delay_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.0424081, 0.113239, 0.189183, 0.267278, 0.66987, 1.64709", \
            "0.0424258, 0.113309, 0.189224, 0.26731, 0.669898, 1.64704", \
            "0.0481593, 0.117801, 0.191551, 0.268631, 0.670046, 1.64711", \
            "0.0573794, 0.128067, 0.199764, 0.275147, 0.671965, 1.64709", \
            "0.0650535, 0.137045, 0.206566, 0.279846, 0.674398, 1.64791", \
            "0.0793617, 0.155773, 0.223571, 0.293807, 0.679692, 1.6508", \
            "0.091093, 0.171878, 0.240106, 0.308883, 0.688735, 1.65471" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.0959485, 0.10052, 0.10414, 0.106054, 0.109146, 0.110471", \
            "0.0933135, 0.0971951, 0.100712, 0.102699, 0.106067, 0.10754", \
            "0.11181, 0.109464, 0.110791, 0.112109, 0.115483, 0.117609", \
            "0.146775, 0.139132, 0.138063, 0.138134, 0.139971, 0.142041", \
            "0.183357, 0.171879, 0.168976, 0.168007, 0.167946, 0.169448", \
            "0.266646, 0.248616, 0.24263, 0.239694, 0.235643, 0.235043", \
            "0.349679, 0.326566, 0.318232, 0.313721, 0.305948, 0.30311" \
          );
        }
        fall_power (energy_7x6) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.003, 0.03, 0.06, 0.09, 0.24, 0.6");
          values ( \
            "0.187162, 0.190438, 0.193273, 0.194859, 0.197565, 0.198821", \
            "0.184949, 0.186926, 0.189729, 0.191366, 0.194255, 0.195615", \
            "0.202658, 0.1992, 0.200181, 0.201294, 0.204212, 0.205988", \
            "0.237178, 0.228518, 0.227147, 0.227089, 0.228506, 0.230069", \
            "0.273236, 0.260884, 0.257671, 0.256547, 0.256141, 0.257134", \
            "0.355591, 0.337144, 0.330731, 0.327609, 0.323135, 0.322198", \
            "0.437863, 0.414948, 0.406037, 0.401272, 0.393044, 0.389893" \
          );
        }
      }
    }
  }
  cell (BUFBD_X2) {
    area : 90.3168;
    cell_leakage_power : 582.249;
    leakage_power () {
      value : 1043.88;
      when : "!A";
    }
    leakage_power () {
      value : 120.619;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00682259;
      rise_capacitance : 0.00682526;
      fall_capacitance : 0.00681992;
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
            "0.189331, 0.258313, 0.372557, 0.63464, 1.25703", \
            "0.211572, 0.28036, 0.394551, 0.656651, 1.2791", \
            "0.300847, 0.370468, 0.484161, 0.745731, 1.36792", \
            "0.375707, 0.451551, 0.569623, 0.83164, 1.45303", \
            "0.42856, 0.509142, 0.631422, 0.894108, 1.51519", \
            "0.512393, 0.601262, 0.732705, 0.999011, 1.61963", \
            "0.57108, 0.666366, 0.805742, 1.07769, 1.6995" \
          );
        }
        rise_transition (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.0572334, 0.123165, 0.266372, 0.643349, 1.56289", \
            "0.0572314, 0.123235, 0.266397, 0.643349, 1.56285", \
            "0.0643864, 0.128728, 0.268441, 0.643615, 1.56289", \
            "0.077542, 0.143479, 0.27835, 0.646148, 1.56297", \
            "0.0881362, 0.15557, 0.287561, 0.649619, 1.5639", \
            "0.107526, 0.1782, 0.308853, 0.658959, 1.56656", \
            "0.123608, 0.196934, 0.328793, 0.671614, 1.57153" \
          );
        }
        cell_fall (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.254219, 0.336822, 0.473226, 0.78341, 1.51525", \
            "0.277468, 0.359839, 0.496208, 0.806388, 1.53826", \
            "0.379128, 0.459545, 0.594825, 0.905103, 1.6372", \
            "0.486146, 0.57, 0.706378, 1.01582, 1.74748", \
            "0.569675, 0.656161, 0.793447, 1.10351, 1.83455", \
            "0.721053, 0.812849, 0.954164, 1.26271, 1.99414", \
            "0.845374, 0.94171, 1.08791, 1.39798, 2.12813" \
          );
        }
        fall_transition (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.0581146, 0.13026, 0.285651, 0.693437, 1.68815", \
            "0.0581423, 0.130311, 0.285665, 0.693435, 1.68815", \
            "0.0599357, 0.131921, 0.286254, 0.693435, 1.68815", \
            "0.0712927, 0.14282, 0.291881, 0.694281, 1.6881", \
            "0.0801433, 0.152026, 0.297794, 0.697189, 1.6882", \
            "0.0973964, 0.171118, 0.311448, 0.70226, 1.69109", \
            "0.112616, 0.188413, 0.327135, 0.709505, 1.6939" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.119424, 0.118411, 0.12042, 0.122047, 0.122868", \
            "0.116393, 0.116148, 0.118121, 0.119894, 0.120804", \
            "0.131656, 0.126039, 0.125021, 0.125791, 0.126589", \
            "0.160038, 0.149427, 0.14453, 0.142689, 0.142408", \
            "0.188832, 0.174583, 0.166715, 0.162354, 0.160689", \
            "0.253084, 0.232723, 0.219685, 0.210302, 0.205327", \
            "0.3161, 0.291219, 0.274046, 0.260337, 0.252077" \
          );
        }
        fall_power (energy_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.15479, 0.167301, 0.173487, 0.178605, 0.18165", \
            "0.161395, 0.164931, 0.171135, 0.17636, 0.179484", \
            "0.169717, 0.169263, 0.173898, 0.179604, 0.183522", \
            "0.193173, 0.187354, 0.18851, 0.192931, 0.197134", \
            "0.218131, 0.20841, 0.206661, 0.209384, 0.213246", \
            "0.276235, 0.259867, 0.252647, 0.251314, 0.253595", \
            "0.334904, 0.313583, 0.30169, 0.296458, 0.296674" \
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
