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
      capacitance : 0.0074362;
      rise_capacitance : 0.00743629;
      fall_capacitance : 0.00743611;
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
            "0.0328735, 0.0781284, 0.124929, 0.171009, 0.285428, 0.399525, 0.946417", \
            "0.0538249, 0.102888, 0.149358, 0.195579, 0.310412, 0.42476, 0.972087", \
            "0.0785218, 0.147647, 0.202046, 0.2476, 0.361166, 0.474991, 1.02159", \
            "0.0984288, 0.181091, 0.245807, 0.299859, 0.414493, 0.527452, 1.07243", \
            "0.142248, 0.252237, 0.336054, 0.405725, 0.55118, 0.67235, 1.2121", \
            "0.179891, 0.310782, 0.409653, 0.490932, 0.659465, 0.802007, 1.35569", \
            "0.323119, 0.517904, 0.664377, 0.783492, 1.02527, 1.22556, 1.9703" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0227822, 0.0808206, 0.145372, 0.209931, 0.371328, 0.532728, 1.30744", \
            "0.03738, 0.0841245, 0.145356, 0.20993, 0.37133, 0.532723, 1.30744", \
            "0.0570534, 0.114927, 0.164791, 0.220154, 0.371749, 0.53273, 1.30745", \
            "0.0741218, 0.140854, 0.196474, 0.246307, 0.384974, 0.535703, 1.30743", \
            "0.112464, 0.198948, 0.267284, 0.32702, 0.455436, 0.587538, 1.30803", \
            "0.145287, 0.249117, 0.327159, 0.393793, 0.538757, 0.664703, 1.33476", \
            "0.267417, 0.429746, 0.546186, 0.63953, 0.83041, 0.994751, 1.64423" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0304561, 0.0690927, 0.109196, 0.148737, 0.246991, 0.345014, 0.814959", \
            "0.0436626, 0.0897852, 0.129663, 0.169282, 0.267768, 0.365919, 0.836068", \
            "0.0512527, 0.118138, 0.169864, 0.212435, 0.309893, 0.407553, 0.876868", \
            "0.0539091, 0.134576, 0.196874, 0.248374, 0.354125, 0.451063, 0.918861", \
            "0.0518535, 0.159502, 0.241638, 0.309258, 0.448514, 0.564808, 1.03453", \
            "0.0437998, 0.171689, 0.268894, 0.348589, 0.511849, 0.648124, 1.15363", \
            "-0.01753, 0.171488, 0.314996, 0.43214, 0.670157, 0.866701, 1.58414" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0174157, 0.0648175, 0.117558, 0.170309, 0.302186, 0.43407, 1.06712", \
            "0.0316164, 0.0702674, 0.118263, 0.170306, 0.302195, 0.43407, 1.06711", \
            "0.0530065, 0.10402, 0.145252, 0.187486, 0.305943, 0.434078, 1.06713", \
            "0.0710807, 0.132176, 0.180204, 0.221229, 0.326961, 0.444476, 1.06714", \
            "0.111681, 0.1951, 0.256122, 0.307317, 0.417088, 0.516994, 1.07693", \
            "0.146665, 0.248766, 0.321175, 0.380129, 0.504408, 0.612359, 1.12585", \
            "0.277923, 0.442355, 0.555891, 0.644879, 0.820933, 0.965843, 1.52155" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "0.0576201, 0.0627005, 0.0642094, 0.0648507, 0.0655098, 0.065775, 0.0661428", \
            "0.0605772, 0.0607976, 0.0618602, 0.0626753, 0.0638633, 0.0644658, 0.0654173", \
            "0.0744101, 0.0696766, 0.0677217, 0.0668514, 0.0661149, 0.0659444, 0.0658767", \
            "0.0895315, 0.0820342, 0.0778823, 0.0753919, 0.0721297, 0.0705626, 0.0680966", \
            "0.131381, 0.119559, 0.111579, 0.105956, 0.096829, 0.091257, 0.079854", \
            "0.173988, 0.159565, 0.149028, 0.141201, 0.127599, 0.118529, 0.0975382", \
            "0.368061, 0.347643, 0.330903, 0.31725, 0.290856, 0.27104, 0.214128" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.1, 0.25, 0.4, 0.8, 1.2, 3");
          index_2 ("0.001, 0.01, 0.02, 0.03, 0.055, 0.08, 0.2");
          values ( \
            "-0.0217101, -0.0172357, -0.0159568, -0.0154203, -0.0148759, -0.0146554, -0.0143538", \
            "-0.0192177, -0.0184874, -0.0174632, -0.0167851, -0.0158698, -0.0154209, -0.0147137", \
            "-0.00571735, -0.00991888, -0.0115502, -0.012285, -0.0130248, -0.0133156, -0.0137367", \
            "0.00934923, 0.00232324, -0.00153183, -0.00379673, -0.00680978, -0.00835664, -0.0111219", \
            "0.0512239, 0.0400159, 0.0321974, 0.0267031, 0.0179408, 0.0126305, 0.00146063", \
            "0.0938946, 0.0802797, 0.0699667, 0.0621999, 0.0487856, 0.0399852, 0.0196621", \
            "0.288217, 0.269242, 0.253226, 0.239936, 0.213738, 0.193821, 0.137284" \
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
