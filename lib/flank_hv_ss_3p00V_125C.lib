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
      capacitance : 0.00637952;
      rise_capacitance : 0.0063795;
      fall_capacitance : 0.00637954;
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
            "0.0415483, 0.111111, 0.183241, 0.254642, 0.432464, 0.610012, 1.46164", \
            "0.0628881, 0.134259, 0.206951, 0.278852, 0.457348, 0.635205, 1.48724", \
            "0.0860586, 0.183069, 0.257, 0.328299, 0.506339, 0.684113, 1.53613", \
            "0.103595, 0.219728, 0.307846, 0.380222, 0.557237, 0.734499, 1.58577", \
            "0.1398, 0.292964, 0.408061, 0.503258, 0.697359, 0.873107, 1.72077", \
            "0.16884, 0.350329, 0.485219, 0.596323, 0.8254, 1.0146, 1.85859", \
            "0.268743, 0.537599, 0.73522, 0.895692, 1.22258, 1.49495, 2.49475" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0300895, 0.12093, 0.222061, 0.323201, 0.576058, 0.828917, 2.04263", \
            "0.0433377, 0.120844, 0.222061, 0.323203, 0.576056, 0.828915, 2.04264", \
            "0.0651903, 0.145281, 0.230801, 0.324939, 0.576062, 0.828921, 2.04264", \
            "0.0833456, 0.178153, 0.256842, 0.342322, 0.577601, 0.828925, 2.04265", \
            "0.124705, 0.244706, 0.340553, 0.421615, 0.626305, 0.85092, 2.04265", \
            "0.160169, 0.301772, 0.409884, 0.50309, 0.703894, 0.910839, 2.04311", \
            "0.290653, 0.508608, 0.661945, 0.786643, 1.04949, 1.27858, 2.25583" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0392098, 0.0983738, 0.16011, 0.221222, 0.373407, 0.52536, 1.2542", \
            "0.0578847, 0.120696, 0.182898, 0.244407, 0.397121, 0.54931, 1.27847", \
            "0.0737923, 0.164065, 0.230542, 0.291511, 0.44375, 0.595799, 1.32475", \
            "0.0834428, 0.193468, 0.275028, 0.340899, 0.492161, 0.643697, 1.37183", \
            "0.0982723, 0.245717, 0.354889, 0.443854, 0.623874, 0.775511, 1.49996", \
            "0.105858, 0.281489, 0.410914, 0.516222, 0.730176, 0.905966, 1.63088", \
            "0.109204, 0.371004, 0.563082, 0.718488, 1.03246, 1.29075, 2.22352" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0231471, 0.0976474, 0.180623, 0.263611, 0.471091, 0.678583, 1.67452", \
            "0.0353146, 0.098346, 0.180625, 0.263613, 0.471092, 0.678584, 1.67453", \
            "0.0582414, 0.126775, 0.193141, 0.267926, 0.471101, 0.678587, 1.67454", \
            "0.0769773, 0.160283, 0.224161, 0.290187, 0.476382, 0.678592, 1.67453", \
            "0.119023, 0.231065, 0.313155, 0.381768, 0.539254, 0.71471, 1.67455", \
            "0.154984, 0.290684, 0.386728, 0.46604, 0.631521, 0.788992, 1.6821", \
            "0.28764, 0.503869, 0.64963, 0.764555, 0.996398, 1.19117, 1.96284" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0407907, 0.0443659, 0.0450994, 0.0453787, 0.0456544, 0.0457595, 0.0458945", \
            "0.0406945, 0.0422718, 0.0433982, 0.0440211, 0.0447655, 0.0450898, 0.0455312", \
            "0.0465082, 0.0446234, 0.0444083, 0.0445046, 0.0448373, 0.0450696, 0.045465", \
            "0.0532981, 0.0493049, 0.0477397, 0.0470343, 0.0463761, 0.0461655, 0.0459402", \
            "0.0725312, 0.0651394, 0.0609244, 0.0582816, 0.0545679, 0.052614, 0.0491992", \
            "0.0923203, 0.0828155, 0.0767358, 0.0725903, 0.0661055, 0.062282, 0.0547121", \
            "0.183062, 0.168595, 0.157646, 0.149205, 0.133944, 0.123276, 0.0962428" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "-0.0159086, -0.0127593, -0.0120437, -0.0117645, -0.011489, -0.0113824, -0.0112355", \
            "-0.0165276, -0.0146943, -0.0135797, -0.0129811, -0.0122727, -0.0119554, -0.0114844", \
            "-0.010965, -0.0123712, -0.0124267, -0.0122928, -0.01198, -0.0117834, -0.0114301", \
            "-0.00420303, -0.00767536, -0.00901619, -0.00962071, -0.0102305, -0.0104698, -0.0108106", \
            "0.0150853, 0.00842167, 0.00445653, 0.00196728, -0.00155586, -0.00346334, -0.00702679", \
            "0.0349471, 0.0264142, 0.0206547, 0.0166736, 0.0104313, 0.00671721, -0.000918308", \
            "0.125944, 0.113243, 0.103172, 0.0951924, 0.0804101, 0.0699446, 0.0432512" \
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
