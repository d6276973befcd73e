/* Tie library: TIEHI and TIELO as scripts/characterize.tcl writes them from
   tests/cases/characterize/tie at tt, with one leakage group and no table */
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
  cell (TIEHI) {
    area : 12.9024;
    cell_leakage_power : -1.79671e-06;
    leakage_power () {
      value : -1.79671e-06;
    }
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
  cell (TIELO) {
    area : 12.9024;
    cell_leakage_power : 8.90488e-05;
    leakage_power () {
      value : 8.90488e-05;
    }
    pin (Y) {
      direction : output;
      function : "0";
    }
  }
}
