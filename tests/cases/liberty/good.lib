/* Good library: the cells that scripts/verilog.tcl must model, and the syntax that scripts/liberty.tcl must read */
/* Written for the unit tests in the form of the characteriser's output;
   it covers an inverter, a NAND2 with two related pins, an XOR2 with two
   when groups per related pin, a buffer with 6 by 4 tables, a tie cell,
   and TAP and FILL with no pins. Units: time ns, capacitance pF. */
library (flank_hv_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit:"1V";
  capacitive_load_unit (1, pf);
  comment : "commas, colons: and (parentheses) inside a string, \
continued on the next line";
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
    index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
    index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
  }
  cell (INV_X1) {
    area : 12.9024;
    cell_leakage_power : 1.25;
    leakage_power () {
      when : "A";
      value : 1.5;
    }
    leakage_power () {
      when : "!A";
      value : 1.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0098;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0262, 0.0394, 0.0525, 0.0656, 0.0788", \
                  "0.0394, 0.0591, 0.0788, 0.0984, 0.1181", \
                  "0.0525, 0.0788, 0.1050, 0.1313, 0.1575", \
                  "0.0656, 0.0984, 0.1313, 0.1641, 0.1969", \
                  "0.0788, 0.1181, 0.1575, 0.1969, 0.2363");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0341, 0.0512, 0.0683, 0.0853, 0.1024", \
                  "0.0512, 0.0768, 0.1024, 0.1280, 0.1536", \
                  "0.0683, 0.1024, 0.1365, 0.1706, 0.2048", \
                  "0.0853, 0.1280, 0.1706, 0.2133, 0.2559", \
                  "0.1024, 0.1536, 0.2048, 0.2559, 0.3071");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0245, 0.0368, 0.0490, 0.0612, 0.0735", \
                  "0.0368, 0.0551, 0.0735, 0.0919, 0.1103", \
                  "0.0490, 0.0735, 0.0980, 0.1225, 0.1470", \
                  "0.0612, 0.0919, 0.1225, 0.1531, 0.1837", \
                  "0.0735, 0.1103, 0.1470, 0.1838, 0.2205");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0294, 0.0441, 0.0588, 0.0735, 0.0882", \
                  "0.0441, 0.0662, 0.0882, 0.1103, 0.1323", \
                  "0.0588, 0.0882, 0.1176, 0.1470, 0.1764", \
                  "0.0735, 0.1102, 0.1470, 0.1837, 0.2205", \
                  "0.0882, 0.1323, 0.1764, 0.2205, 0.2646");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0005, 0.0008, 0.0010, 0.0013, 0.0016", \
                  "0.0008, 0.0012, 0.0016, 0.0020, 0.0024", \
                  "0.0010, 0.0016, 0.0021, 0.0026, 0.0032", \
                  "0.0013, 0.0020, 0.0026, 0.0033, 0.0039", \
                  "0.0016, 0.0024, 0.0032, 0.0039, 0.0047");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0005, 0.0007, 0.0009, 0.0012, 0.0014", \
                  "0.0007, 0.0011, 0.0014, 0.0018, 0.0021", \
                  "0.0009, 0.0014, 0.0019, 0.0024, 0.0029", \
                  "0.0012, 0.0018, 0.0024, 0.0030, 0.0036", \
                  "0.0014, 0.0021, 0.0029, 0.0036, 0.0043");
        }
      }
    }
  }
  cell (NAND2_X1) {
    area:19.3536;
    pin (A) {
      direction:input;
      capacitance:0.0102;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0105 ;
    }
    pin (Y) {
      direction : output;
      function : "(A B)'";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0380, 0.0570, 0.0760, 0.0950, 0.1140", \
                  "0.0570, 0.0855, 0.1140, 0.1425, 0.1710", \
                  "0.0760, 0.1140, 0.1520, 0.1900, 0.2280", \
                  "0.0950, 0.1425, 0.1900, 0.2375, 0.2850", \
                  "0.1140, 0.1710, 0.2280, 0.2850, 0.3420");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0494, 0.0741, 0.0988, 0.1235, 0.1482", \
                  "0.0741, 0.1111, 0.1482, 0.1852, 0.2223", \
                  "0.0988, 0.1482, 0.1976, 0.2470, 0.2964", \
                  "0.1235, 0.1852, 0.2470, 0.3087, 0.3705", \
                  "0.1482, 0.2223, 0.2964, 0.3705, 0.4446");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0328, 0.0491, 0.0655, 0.0819, 0.0983", \
                  "0.0491, 0.0737, 0.0983, 0.1228, 0.1474", \
                  "0.0655, 0.0983, 0.1310, 0.1638, 0.1965", \
                  "0.0819, 0.1228, 0.1638, 0.2047, 0.2456", \
                  "0.0983, 0.1474, 0.1965, 0.2456, 0.2948");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0393, 0.0590, 0.0786, 0.0983, 0.1179", \
                  "0.0590, 0.0884, 0.1179, 0.1474, 0.1769", \
                  "0.0786, 0.1179, 0.1572, 0.1965, 0.2358", \
                  "0.0983, 0.1474, 0.1965, 0.2456, 0.2948", \
                  "0.1179, 0.1769, 0.2358, 0.2948, 0.3537");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0415, 0.0622, 0.0830, 0.1038, 0.1245", \
                  "0.0622, 0.0934, 0.1245, 0.1556, 0.1867", \
                  "0.0830, 0.1245, 0.1660, 0.2075, 0.2490", \
                  "0.1038, 0.1556, 0.2075, 0.2594, 0.3113", \
                  "0.1245, 0.1867, 0.2490, 0.3113, 0.3735");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0540, 0.0809, 0.1079, 0.1349, 0.1619", \
                  "0.0809, 0.1214, 0.1619, 0.2023, 0.2428", \
                  "0.1079, 0.1619, 0.2158, 0.2698, 0.3237", \
                  "0.1349, 0.2023, 0.2698, 0.3372, 0.4046", \
                  "0.1619, 0.2428, 0.3237, 0.4046, 0.4856");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0360, 0.0540, 0.0720, 0.0900, 0.1080", \
                  "0.0540, 0.0810, 0.1080, 0.1350, 0.1620", \
                  "0.0720, 0.1080, 0.1440, 0.1800, 0.2160", \
                  "0.0900, 0.1350, 0.1800, 0.2250, 0.2700", \
                  "0.1080, 0.1620, 0.2160, 0.2700, 0.3240");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0432, 0.0648, 0.0864, 0.1080, 0.1296", \
                  "0.0648, 0.0972, 0.1296, 0.1620, 0.1944", \
                  "0.0864, 0.1296, 0.1728, 0.2160, 0.2592", \
                  "0.1080, 0.1620, 0.2160, 0.2700, 0.3240", \
                  "0.1296, 0.1944, 0.2592, 0.3240, 0.3888");
        }
      }
    }
  }
  cell (XOR2_X1) {
    area : 32.256;
    pin (A) {
      direction : input;
      capacitance : 0.0181;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0176;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      /* Two groups for each related pin: for A the first group has the
         greater rise and the second the greater fall, for B the other way
         round; the group with the smaller centre has the greater corner. */
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0350, 0.0525, 0.0700, 0.0875, 0.1050", \
                  "0.0525, 0.0788, 0.1050, 0.1313, 0.1575", \
                  "0.0700, 0.1050, 0.1400, 0.1750, 0.2100", \
                  "0.0875, 0.1313, 0.1750, 0.2188, 0.2625", \
                  "0.1050, 0.1575, 0.2100, 0.2625, 0.3150");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0455, 0.0683, 0.0910, 0.1138, 0.1365", \
                  "0.0683, 0.1024, 0.1365, 0.1706, 0.2048", \
                  "0.0910, 0.1365, 0.1820, 0.2275, 0.2730", \
                  "0.1138, 0.1706, 0.2275, 0.2844, 0.3413", \
                  "0.1365, 0.2048, 0.2730, 0.3413, 0.4095");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0048, 0.0144, 0.0240, 0.0336, 0.0432", \
                  "0.0144, 0.0432, 0.0720, 0.1008, 0.1296", \
                  "0.0240, 0.0720, 0.1200, 0.1680, 0.2160", \
                  "0.0336, 0.1008, 0.1680, 0.2352, 0.3024", \
                  "0.0432, 0.1296, 0.2160, 0.3024, 0.3888");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0360, 0.0540, 0.0720, 0.0900, 0.1080", \
                  "0.0540, 0.0810, 0.1080, 0.1350, 0.1620", \
                  "0.0720, 0.1080, 0.1440, 0.1800, 0.2160", \
                  "0.0900, 0.1350, 0.1800, 0.2250, 0.2700", \
                  "0.1080, 0.1620, 0.2160, 0.2700, 0.3240");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0052, 0.0156, 0.0260, 0.0364, 0.0468", \
                  "0.0156, 0.0468, 0.0780, 0.1092, 0.1404", \
                  "0.0260, 0.0780, 0.1300, 0.1820, 0.2340", \
                  "0.0364, 0.1092, 0.1820, 0.2548, 0.3276", \
                  "0.0468, 0.1404, 0.2340, 0.3276, 0.4212");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0423, 0.0634, 0.0845, 0.1056, 0.1268", \
                  "0.0634, 0.0951, 0.1268, 0.1584, 0.1901", \
                  "0.0845, 0.1268, 0.1690, 0.2113, 0.2535", \
                  "0.1056, 0.1584, 0.2113, 0.2641, 0.3169", \
                  "0.1268, 0.1901, 0.2535, 0.3169, 0.3802");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0312, 0.0469, 0.0625, 0.0781, 0.0938", \
                  "0.0469, 0.0703, 0.0938, 0.1172, 0.1406", \
                  "0.0625, 0.0938, 0.1250, 0.1562, 0.1875", \
                  "0.0781, 0.1172, 0.1562, 0.1953, 0.2344", \
                  "0.0938, 0.1406, 0.1875, 0.2344, 0.2812");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0375, 0.0562, 0.0750, 0.0938, 0.1125", \
                  "0.0562, 0.0844, 0.1125, 0.1406, 0.1687", \
                  "0.0750, 0.1125, 0.1500, 0.1875, 0.2250", \
                  "0.0938, 0.1406, 0.1875, 0.2344, 0.2812", \
                  "0.1125, 0.1687, 0.2250, 0.2812, 0.3375");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0060, 0.0180, 0.0300, 0.0420, 0.0540", \
                  "0.0180, 0.0540, 0.0900, 0.1260, 0.1620", \
                  "0.0300, 0.0900, 0.1500, 0.2100, 0.2700", \
                  "0.0420, 0.1260, 0.2100, 0.2940, 0.3780", \
                  "0.0540, 0.1620, 0.2700, 0.3780, 0.4860");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0488, 0.0731, 0.0975, 0.1219, 0.1462", \
                  "0.0731, 0.1097, 0.1462, 0.1828, 0.2194", \
                  "0.0975, 0.1462, 0.1950, 0.2438, 0.2925", \
                  "0.1219, 0.1828, 0.2438, 0.3047, 0.3656", \
                  "0.1462, 0.2194, 0.2925, 0.3656, 0.4387");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0338, 0.0506, 0.0675, 0.0844, 0.1013", \
                  "0.0506, 0.0759, 0.1013, 0.1266, 0.1519", \
                  "0.0675, 0.1013, 0.1350, 0.1688, 0.2025", \
                  "0.0844, 0.1266, 0.1688, 0.2109, 0.2531", \
                  "0.1013, 0.1519, 0.2025, 0.2531, 0.3038");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0405, 0.0607, 0.0810, 0.1013, 0.1215", \
                  "0.0607, 0.0911, 0.1215, 0.1519, 0.1822", \
                  "0.0810, 0.1215, 0.1620, 0.2025, 0.2430", \
                  "0.1013, 0.1519, 0.2025, 0.2531, 0.3038", \
                  "0.1215, 0.1822, 0.2430, 0.3037, 0.3645");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0400, 0.0600, 0.0800, 0.1000, 0.1200", \
                  "0.0600, 0.0900, 0.1200, 0.1500, 0.1800", \
                  "0.0800, 0.1200, 0.1600, 0.2000, 0.2400", \
                  "0.1000, 0.1500, 0.2000, 0.2500, 0.3000", \
                  "0.1200, 0.1800, 0.2400, 0.3000, 0.3600");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0520, 0.0780, 0.1040, 0.1300, 0.1560", \
                  "0.0780, 0.1170, 0.1560, 0.1950, 0.2340", \
                  "0.1040, 0.1560, 0.2080, 0.2600, 0.3120", \
                  "0.1300, 0.1950, 0.2600, 0.3250, 0.3900", \
                  "0.1560, 0.2340, 0.3120, 0.3900, 0.4680");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0051, 0.0154, 0.0256, 0.0358, 0.0461", \
                  "0.0154, 0.0461, 0.0768, 0.1075, 0.1382", \
                  "0.0256, 0.0768, 0.1280, 0.1792, 0.2304", \
                  "0.0358, 0.1075, 0.1792, 0.2509, 0.3226", \
                  "0.0461, 0.1382, 0.2304, 0.3226, 0.4147");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.4, 1.2, 3");
          index_2 ("0.001, 0.01, 0.03, 0.08, 0.2");
          values ("0.0384, 0.0576, 0.0768, 0.0960, 0.1152", \
                  "0.0576, 0.0864, 0.1152, 0.1440, 0.1728", \
                  "0.0768, 0.1152, 0.1536, 0.1920, 0.2304", \
                  "0.0960, 0.1440, 0.1920, 0.2400, 0.2880", \
                  "0.1152, 0.1728, 0.2304, 0.2880, 0.3456");
        }
      }
    }
  }
  cell (BUF_X1) {
    area : 16.128;
    pin (A) {
      direction : input;
      capacitance : 0.0091;
    }
    pin (Y) {
      direction : output;
      function : "A";
      /* Six input transitions by four loads: the centre is row 2, column 1 */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_6x4) {
          index_1 ("0.02, 0.1, 0.25, 0.5, 1.2, 3");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ("0.0675, 0.0900, 0.1125, 0.1350", \
                  "0.1013, 0.1350, 0.1688, 0.2025", \
                  "0.1350, 0.1800, 0.2250, 0.2700", \
                  "0.1687, 0.2250, 0.2812, 0.3375", \
                  "0.2025, 0.2700, 0.3375, 0.4050", \
                  "0.2363, 0.3150, 0.3937, 0.4725");
        }
        cell_fall (delay_6x4) {
          index_1 ("0.02, 0.1, 0.25, 0.5, 1.2, 3");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ("0.0562, 0.0750, 0.0938, 0.1125", \
                  "0.0844, 0.1125, 0.1406, 0.1687", \
                  "0.1125, 0.1500, 0.1875, 0.2250", \
                  "0.1406, 0.1875, 0.2344, 0.2812", \
                  "0.1687, 0.2250, 0.2812, 0.3375", \
                  "0.1969, 0.2625, 0.3281, 0.3938");
        }
      }
    }
  }
  cell (TIEH_X1) {
    area : 6.4512;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
  cell (TAP) {
    area : 6.4512;
    dont_touch : true;
    dont_use : true;
  }
  cell (FILL) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
