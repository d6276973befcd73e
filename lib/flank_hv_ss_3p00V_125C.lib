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
      capacitance : 0.00715419;
      rise_capacitance : 0.00715423;
      fall_capacitance : 0.00715415;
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
            "0.0489344, 0.118553, 0.190788, 0.26224, 0.440119, 0.61769, 1.46935", \
            "0.0715096, 0.141065, 0.214018, 0.28607, 0.464755, 0.642701, 1.49486", \
            "0.096948, 0.190357, 0.263634, 0.335104, 0.513415, 0.691341, 1.54363", \
            "0.116226, 0.227837, 0.314839, 0.386821, 0.564094, 0.741527, 1.59315", \
            "0.156006, 0.302694, 0.416275, 0.510761, 0.70392, 0.87981, 1.72789", \
            "0.187777, 0.361381, 0.494339, 0.604571, 0.832582, 1.02116, 1.86553", \
            "0.296005, 0.552981, 0.747447, 0.906429, 1.23156, 1.50311, 2.50134" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0361971, 0.127088, 0.228219, 0.32936, 0.582215, 0.835075, 2.0488", \
            "0.0468738, 0.127056, 0.22822, 0.329362, 0.582219, 0.835078, 2.04879", \
            "0.0725352, 0.149943, 0.236117, 0.330681, 0.582222, 0.835075, 2.04881", \
            "0.0918405, 0.183654, 0.261697, 0.347552, 0.583472, 0.835084, 2.04881", \
            "0.135991, 0.251178, 0.346076, 0.426361, 0.631438, 0.856416, 2.04881", \
            "0.173855, 0.309051, 0.415977, 0.508615, 0.708736, 0.915941, 2.04917", \
            "0.312218, 0.519237, 0.670004, 0.793683, 1.05547, 1.284, 2.26094" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0455701, 0.10481, 0.166628, 0.22778, 0.380009, 0.531979, 1.26085", \
            "0.0655045, 0.126651, 0.189053, 0.250677, 0.403536, 0.555792, 1.28505", \
            "0.084066, 0.170704, 0.236352, 0.29746, 0.449914, 0.602078, 1.33124", \
            "0.09551, 0.20101, 0.281436, 0.346671, 0.498148, 0.649823, 1.37822", \
            "0.113911, 0.254995, 0.362579, 0.450792, 0.629881, 0.781368, 1.50616", \
            "0.12419, 0.292133, 0.419583, 0.523962, 0.736815, 0.912036, 1.63694", \
            "0.135724, 0.385963, 0.574955, 0.728832, 1.04101, 1.29841, 2.22961" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0281512, 0.102699, 0.185677, 0.268665, 0.476145, 0.683635, 1.67959", \
            "0.0393795, 0.102896, 0.185679, 0.268666, 0.476151, 0.683639, 1.67958", \
            "0.064741, 0.130227, 0.197288, 0.272464, 0.476153, 0.683636, 1.67958", \
            "0.0848898, 0.164618, 0.227769, 0.294195, 0.481013, 0.683643, 1.6796", \
            "0.130068, 0.236589, 0.317562, 0.385628, 0.543144, 0.718968, 1.6796", \
            "0.168611, 0.297207, 0.391778, 0.470485, 0.63508, 0.79283, 1.68689", \
            "0.309648, 0.514035, 0.657043, 0.770757, 1.00134, 1.19552, 1.96666" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0476849, 0.0513371, 0.0521371, 0.0524513, 0.0527572, 0.0528768, 0.0530314", \
            "0.0468024, 0.0487876, 0.0500972, 0.0508238, 0.0516968, 0.0520813, 0.0526059", \
            "0.0522136, 0.0507772, 0.0507725, 0.0510044, 0.0515337, 0.051872, 0.0524531", \
            "0.0588075, 0.0552796, 0.0539219, 0.0533528, 0.0529081, 0.052825, 0.0528452", \
            "0.0777575, 0.0708589, 0.0668492, 0.0643352, 0.0608315, 0.0590178, 0.0559243", \
            "0.0973821, 0.0883835, 0.0825145, 0.0784964, 0.0722151, 0.0685272, 0.0612998", \
            "0.187752, 0.173816, 0.163089, 0.154784, 0.139726, 0.129182, 0.102478" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "-0.015553, -0.0123014, -0.0115298, -0.0112225, -0.0109152, -0.0107957, -0.0106334", \
            "-0.0167992, -0.0146263, -0.0133539, -0.0126668, -0.0118462, -0.011478, -0.0109299", \
            "-0.0116443, -0.0126407, -0.012499, -0.0122423, -0.011755, -0.0114665, -0.0109548", \
            "-0.00506814, -0.00812719, -0.00926503, -0.00973907, -0.0101508, -0.0102779, -0.0104058", \
            "0.0139684, 0.00771196, 0.00394426, 0.00158521, -0.00172894, -0.00350375, -0.00677648", \
            "0.0336905, 0.0255619, 0.0199961, 0.0161405, 0.0101025, 0.00652351, -0.000789094", \
            "0.124382, 0.11209, 0.102203, 0.0943406, 0.0797471, 0.0694066, 0.0430454" \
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
