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
  cell (BUFBD_X2) {
    area : 77.4144;
    cell_leakage_power : 507.369;
    leakage_power () {
      value : 894.12;
      when : "!A";
    }
    leakage_power () {
      value : 120.619;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0070025;
      rise_capacitance : 0.00700505;
      fall_capacitance : 0.00699995;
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
            "0.188384, 0.257728, 0.372619, 0.63696, 1.26505", \
            "0.210451, 0.279599, 0.394438, 0.658783, 1.28692", \
            "0.299352, 0.369492, 0.483883, 0.747748, 1.37569", \
            "0.37361, 0.450055, 0.568794, 0.833191, 1.4603", \
            "0.426018, 0.507297, 0.630183, 0.895212, 1.52214", \
            "0.509083, 0.598835, 0.730853, 0.999385, 1.62606", \
            "0.567157, 0.663484, 0.80346, 1.07758, 1.70551" \
          );
        }
        rise_transition (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.0556881, 0.122499, 0.267805, 0.649698, 1.5803", \
            "0.0556878, 0.122566, 0.267829, 0.649712, 1.58031", \
            "0.0626976, 0.127986, 0.269823, 0.649945, 1.58036", \
            "0.0753321, 0.142304, 0.279376, 0.652467, 1.58042", \
            "0.0854853, 0.154014, 0.288197, 0.655788, 1.58137", \
            "0.104098, 0.176027, 0.308833, 0.664794, 1.58404", \
            "0.119565, 0.194117, 0.328245, 0.676957, 1.58893" \
          );
        }
        cell_fall (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.250818, 0.333481, 0.469586, 0.779436, 1.51104", \
            "0.27385, 0.356273, 0.492343, 0.802188, 1.53382", \
            "0.375276, 0.455781, 0.590792, 0.900739, 1.63259", \
            "0.481091, 0.565304, 0.701649, 1.01085, 1.74227", \
            "0.56377, 0.650726, 0.78801, 1.09799, 1.8288", \
            "0.713587, 0.806094, 0.947511, 1.25608, 1.98748", \
            "0.836609, 0.933819, 1.08022, 1.39047, 2.12066" \
          );
        }
        fall_transition (delay_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.0562949, 0.128591, 0.284016, 0.691875, 1.68669", \
            "0.0563238, 0.128643, 0.284035, 0.691882, 1.68665", \
            "0.0582887, 0.130309, 0.284645, 0.691902, 1.68664", \
            "0.0694717, 0.141276, 0.29043, 0.692808, 1.68658", \
            "0.0780803, 0.150368, 0.296271, 0.695742, 1.68675", \
            "0.0949629, 0.169308, 0.309836, 0.700854, 1.68978", \
            "0.109885, 0.1864, 0.325364, 0.708036, 1.69262" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.115186, 0.114378, 0.116483, 0.118133, 0.118951", \
            "0.112087, 0.111974, 0.114044, 0.115834, 0.116725", \
            "0.126934, 0.121554, 0.12072, 0.121592, 0.122414", \
            "0.154785, 0.144527, 0.139942, 0.13833, 0.138206", \
            "0.183133, 0.169321, 0.161859, 0.157846, 0.1565", \
            "0.246514, 0.226712, 0.214258, 0.205439, 0.200992", \
            "0.308773, 0.28452, 0.268079, 0.255112, 0.247515" \
          );
        }
        fall_power (energy_7x5) {
          index_1 ("0.02, 0.1, 0.4, 0.8, 1.2, 2.1, 3");
          index_2 ("0.002, 0.02, 0.06, 0.16, 0.4");
          values ( \
            "0.153636, 0.165315, 0.171262, 0.1761, 0.178951", \
            "0.159378, 0.162785, 0.168754, 0.173703, 0.176629", \
            "0.167675, 0.167148, 0.171567, 0.176985, 0.180671", \
            "0.191055, 0.185283, 0.186306, 0.190468, 0.194404", \
            "0.215908, 0.206337, 0.204517, 0.207025, 0.210618", \
            "0.273739, 0.257713, 0.250538, 0.249084, 0.251129", \
            "0.332107, 0.311285, 0.299555, 0.294276, 0.294307" \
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
