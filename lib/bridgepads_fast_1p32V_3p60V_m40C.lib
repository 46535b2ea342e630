/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard */
library (bridgepads_fast_1p32V_3p60V_m40C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_3p60V_m40C;
  voltage_map (vdd, 1.32);
  voltage_map (vddio, 3.6);
  voltage_map (vss, 0);
  input_voltage (vdd_input) {
    vil : 0.396;
    vih : 0.924;
    vimin : 0;
    vimax : 1.32;
  }
  output_voltage (vdd_output) {
    vol : 0.132;
    voh : 1.188;
    vomin : 0;
    vomax : 1.32;
  }
  input_voltage (vddio_input) {
    vil : 1.08;
    vih : 2.52;
    vimin : 0;
    vimax : 3.6;
  }
  output_voltage (vddio_output) {
    vol : 0.36;
    voh : 3.24;
    vomin : 0;
    vomax : 3.6;
  }
  lu_table_template (delay_3x4_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  lu_table_template (delay_3x4_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.005, 0.02, 0.06, 0.12");
  }
  lu_table_template (delay_3x4_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  lu_table_template (delay_3x4_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("1, 30, 50, 60");
  }
  power_lut_template (energy_3x4_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  power_lut_template (energy_3x4_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.005, 0.02, 0.06, 0.12");
  }
  power_lut_template (energy_3x4_3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  power_lut_template (energy_3x4_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("1, 30, 50, 60");
  }
  cell (bp_schmitt) {
    area : 682.24;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.31527;
    leakage_power () {
      when : "!a";
      value : 0.31527;
    }
    leakage_power () {
      when : "a";
      value : 0.11088;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.021643;
      rise_capacitance : 0.021643;
      fall_capacitance : 0.021643;
      max_transition : 5;
    }
    pin (y) {
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      function : "a";
      max_capacitance : 0.06;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.23933, 0.25173, 0.27927, 0.32958", \
            "0.44384, 0.45629, 0.48387, 0.53425", \
            "1.1585, 1.1711, 1.1989, 1.2495" \
          );
        }
        rise_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.029747, 0.047354, 0.095612, 0.19608", \
            "0.030006, 0.047651, 0.095775, 0.19621", \
            "0.030977, 0.048492, 0.096634, 0.19709" \
          );
        }
        cell_fall (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.45447, 0.47243, 0.50751, 0.55551", \
            "0.49236, 0.51034, 0.54543, 0.59343", \
            "0.44808, 0.46605, 0.50117, 0.54913" \
          );
        }
        fall_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.10016, 0.11242, 0.14141, 0.18944", \
            "0.10034, 0.11231, 0.14127, 0.18914", \
            "0.1005, 0.11243, 0.14157, 0.18982" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.17527, 0.17528, 0.17527, 0.17527", \
            "0.62167, 0.62168, 0.62167, 0.62168", \
            "2.5981, 2.5981, 2.5981, 2.598" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.43727, 0.43727, 0.43728, 0.43729", \
            "0.85226, 0.85226, 0.85227, 0.85227", \
            "2.7144, 2.7143, 2.7142, 2.7142" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "7.5282e-05, 0.00015299, 0.00044049, 0.00067848", \
            "-8.9854e-05, -2.4607e-05, 0.00026434, 0.00052913", \
            "-0.00024162, -0.0002047, 1.8643e-05, 0.00023314" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.030833, 0.028718, 0.026349, 0.025508", \
            "0.030569, 0.028455, 0.026088, 0.025237", \
            "0.030272, 0.02815, 0.025777, 0.024921" \
          );
        }
      }
    }
  }
  cell (bp_level_up) {
    area : 743.33;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.10325;
    leakage_power () {
      when : "!a & !rst";
      value : 0.10325;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.10323;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.044112;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.044032;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.030093;
      rise_capacitance : 0.030084;
      fall_capacitance : 0.030093;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.013035;
      rise_capacitance : 0.013032;
      fall_capacitance : 0.013035;
      max_transition : 2.5;
    }
    pin (y) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      output_voltage : vddio_output;
      function : "a & !rst";
      max_capacitance : 0.12;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13272, 0.15943, 0.21938, 0.30784", \
            "0.21672, 0.24324, 0.30274, 0.39089", \
            "0.89011, 0.9305, 1.0026, 1.0875" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.062966, 0.10203, 0.21417, 0.39223", \
            "0.062648, 0.10181, 0.21416, 0.39196", \
            "0.1453, 0.18655, 0.28349, 0.4392" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.48274, 0.52225, 0.59896, 0.69084", \
            "0.54594, 0.58543, 0.66213, 0.75404", \
            "0.81853, 0.85818, 0.93497, 1.027" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13288, 0.17556, 0.26434, 0.38666", \
            "0.13281, 0.1756, 0.26444, 0.38641", \
            "0.13378, 0.17652, 0.26561, 0.38774" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.45021, 0.44579, 0.44282, 0.44231", \
            "0.4542, 0.44952, 0.44556, 0.44452", \
            "0.70825, 0.68684, 0.66119, 0.64305" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.42424, 0.40787, 0.38662, 0.37388", \
            "0.42464, 0.40827, 0.387, 0.37426", \
            "0.45985, 0.4434, 0.42184, 0.40886" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00061142, -0.00061125, -0.00061113, -0.00061105", \
            "-0.00064914, -0.00064796, -0.00064937, -0.00064983", \
            "0.013808, 0.013807, 0.013819, 0.013806" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.025973, 0.025972, 0.025971, 0.02597", \
            "0.026465, 0.026465, 0.026462, 0.026461", \
            "0.042387, 0.042389, 0.042382, 0.04238" \
          );
        }
      }
      timing () {
        related_pin : "rst";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.34496, 0.37265, 0.43282, 0.5208", \
            "0.40024, 0.42793, 0.48809, 0.57607", \
            "0.95084, 0.97952, 1.0402, 1.128" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.069413, 0.10838, 0.21843, 0.39262", \
            "0.069424, 0.10845, 0.21845, 0.39268", \
            "0.075162, 0.11436, 0.22285, 0.39571" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.48148, 0.52117, 0.59813, 0.69023", \
            "0.51798, 0.55763, 0.63463, 0.72673", \
            "0.59067, 0.63036, 0.7074, 0.79947" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13147, 0.17435, 0.26355, 0.38634", \
            "0.1314, 0.17443, 0.26361, 0.38624", \
            "0.13181, 0.17492, 0.2643, 0.38707" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.5995, 0.59335, 0.58855, 0.58761", \
            "0.60096, 0.59481, 0.58999, 0.58906", \
            "0.74681, 0.73894, 0.73211, 0.72993" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.3275, 1.3113, 1.2902, 1.2777", \
            "1.3546, 1.3384, 1.3174, 1.3049", \
            "1.8194, 1.8031, 1.7819, 1.7692" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "5.683e-08, 4.9386e-08, 4.2107e-08, 5.4104e-08", \
            "-1.6685e-08, -1.8529e-08, -1.4324e-08, -1.6975e-08", \
            "-1.3115e-08, -2.6531e-09, -5.6286e-10, -3.6622e-09" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-1.062e-08, -1.1116e-08, -1.028e-08, -1.0772e-08", \
            "-7.3924e-09, -7.1918e-09, -6.0295e-09, -5.1894e-09", \
            "-7.5602e-09, -6.5147e-09, -5.4106e-09, -6.8883e-09" \
          );
        }
      }
    }
    pin (y_n) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      output_voltage : vddio_output;
      function : "!a | rst";
      max_capacitance : 0.12;
      timing () {
        related_pin : "a";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.18122, 0.20778, 0.26715, 0.35511", \
            "0.24506, 0.27159, 0.33089, 0.41878", \
            "0.51408, 0.54263, 0.60224, 0.68898" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.060928, 0.099823, 0.21182, 0.38895", \
            "0.06102, 0.099925, 0.21181, 0.38894", \
            "0.072762, 0.11161, 0.21933, 0.39251" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.45742, 0.4984, 0.57757, 0.67182", \
            "0.53406, 0.57504, 0.65404, 0.74828", \
            "1.2287, 1.2697, 1.3486, 1.4428" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13985, 0.18384, 0.27434, 0.39765", \
            "0.13979, 0.18391, 0.27406, 0.39729", \
            "0.1404, 0.18449, 0.27511, 0.39798" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.36473, 0.36078, 0.3591, 0.36", \
            "0.36509, 0.36107, 0.35923, 0.36007", \
            "0.39841, 0.39132, 0.38516, 0.38294" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.2135, 1.1964, 1.1733, 1.1597", \
            "1.2157, 1.1985, 1.1754, 1.1617", \
            "1.4142, 1.3969, 1.3733, 1.359" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.02597, 0.025978, 0.025976, 0.025974", \
            "0.026459, 0.026466, 0.026462, 0.02646", \
            "0.042381, 0.042391, 0.042385, 0.042378" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00061098, -0.0006108, -0.00061065, -0.00061058", \
            "-0.00064968, -0.00064969, -0.00064971, -0.00064974", \
            "0.013806, 0.013806, 0.013806, 0.013806" \
          );
        }
      }
      timing () {
        related_pin : "rst";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.079377, 0.1047, 0.16666, 0.25767", \
            "0.10299, 0.12843, 0.18923, 0.27953", \
            "-0.18633, -0.14781, -0.07648, 0.013458" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.04724, 0.090449, 0.21108, 0.39366", \
            "0.055926, 0.0973, 0.21429, 0.39511", \
            "0.12992, 0.17201, 0.27741, 0.44472" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.64898, 0.68976, 0.76857, 0.86253", \
            "0.70426, 0.74503, 0.82377, 0.91779", \
            "1.2616, 1.3023, 1.3809, 1.4748" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13769, 0.1816, 0.27186, 0.39547", \
            "0.13767, 0.18161, 0.2719, 0.39517", \
            "0.13746, 0.18114, 0.27148, 0.39468" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.49521, 0.49639, 0.49841, 0.50014", \
            "0.53133, 0.52902, 0.52719, 0.52731", \
            "1.0349, 1.0203, 1.0037, 0.99162" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.4184, 1.4014, 1.3787, 1.3652", \
            "1.4199, 1.4028, 1.3801, 1.3667", \
            "1.5606, 1.5436, 1.5209, 1.5075" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-3.7926e-08, -2.8678e-08, -2.076e-08, -1.0772e-08", \
            "1.7868e-09, -1.3884e-08, -1.1574e-08, -5.1894e-09", \
            "1.1076e-09, 4.6716e-09, -5.6435e-09, -6.8883e-09" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "5.5109e-08, 5.5605e-08, 5.1931e-08, 5.4104e-08", \
            "-5.6355e-09, -1.889e-08, -1.6423e-08, -1.6975e-08", \
            "-1.3252e-09, -6.9728e-09, -3.7639e-09, -3.6622e-09" \
          );
        }
      }
    }
  }
  cell (bp_level_down) {
    area : 330.23;
    is_level_shifter : true;
    level_shifter_type : HL;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1.253;
    leakage_power () {
      when : "!a";
      value : 1.253;
    }
    leakage_power () {
      when : "a";
      value : 0.37282;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.010773;
      rise_capacitance : 0.010771;
      fall_capacitance : 0.010773;
      max_transition : 2.5;
    }
    pin (y) {
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      output_voltage : vdd_output;
      function : "a";
      max_capacitance : 0.06;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.043252, 0.047186, 0.056017, 0.070636", \
            "0.031983, 0.036504, 0.046602, 0.062629", \
            "-0.56988, -0.5644, -0.55054, -0.52791" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.019002, 0.023933, 0.036521, 0.061349", \
            "0.028473, 0.033415, 0.046016, 0.070377", \
            "0.082973, 0.086448, 0.098206, 0.12198" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.2565, 0.26148, 0.27353, 0.29248", \
            "0.34164, 0.34658, 0.35854, 0.37735", \
            "1.5446, 1.5494, 1.5614, 1.5802" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.085407, 0.087645, 0.094752, 0.10912", \
            "0.085304, 0.087493, 0.094936, 0.10912", \
            "0.097773, 0.099699, 0.10626, 0.11917" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "1.8402e-16, 1.9229e-16, 1.8632e-16, 2.0067e-16", \
            "-1.1426e-17, 6.0331e-18, 2.3869e-17, 1.028e-17", \
            "1.2712e-17, 6.6144e-18, 2.9246e-17, 1.4555e-17" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "1.824e-16, 1.6818e-16, 1.7751e-16, 1.7085e-16", \
            "1.9956e-17, 9.6513e-18, 4.0656e-17, -6.0627e-19", \
            "4.6661e-18, 1.4728e-17, -2.6915e-18, -1.7157e-17" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.0051509, 0.0052616, 0.0059431, 0.0070318", \
            "0.0070667, 0.0062245, 0.0056611, 0.005716", \
            "0.027258, 0.023536, 0.016854, 0.011743" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.092228, 0.089049, 0.082452, 0.075339", \
            "0.087115, 0.083918, 0.077341, 0.070229", \
            "0.091215, 0.087857, 0.080716, 0.072539" \
          );
        }
      }
    }
  }
  cell (bp_nonoverlap) {
    area : 514.85;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.018148;
    leakage_power () {
      when : "!p & !n";
      value : 0.018148;
    }
    leakage_power () {
      when : "p & !n";
      value : 0.010699;
    }
    leakage_power () {
      when : "p & n";
      value : 0.010375;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0079704;
      rise_capacitance : 0.0079699;
      fall_capacitance : 0.0079704;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0097434;
      rise_capacitance : 0.0097409;
      fall_capacitance : 0.0097434;
      max_transition : 2.5;
    }
    pin (pg) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      function : "p";
      max_capacitance : 0.12;
      timing () {
        related_pin : "p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.11418, 0.13778, 0.19685, 0.28408", \
            "0.14982, 0.17312, 0.2312, 0.3179", \
            "0.15558, 0.18574, 0.24934, 0.33667" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.068938, 0.11047, 0.22714, 0.40656", \
            "0.072789, 0.11342, 0.22851, 0.40698", \
            "0.13312, 0.17213, 0.27834, 0.44671" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.17037, 0.1973, 0.25628, 0.33424", \
            "0.20449, 0.23111, 0.2897, 0.36748", \
            "0.55986, 0.59323, 0.66259, 0.74951" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.082966, 0.11587, 0.19972, 0.32771", \
            "0.085236, 0.11766, 0.20092, 0.32843", \
            "0.15523, 0.19102, 0.27432, 0.39512" \
          );
        }
      }
      internal_power () {
        related_pin : "p";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.35202, 0.34987, 0.35085, 0.35475", \
            "0.382, 0.37662, 0.3729, 0.37447", \
            "0.9515, 0.92793, 0.89847, 0.87717" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.44493, 0.43503, 0.42669, 0.42402", \
            "0.46288, 0.45155, 0.4413, 0.43776", \
            "1.0299, 1.0032, 0.96556, 0.94078" \
          );
        }
      }
    }
    pin (ng) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      function : "n";
      max_capacitance : 0.12;
      timing () {
        related_pin : "n";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.08806, 0.11226, 0.17195, 0.25933", \
            "0.10146, 0.12546, 0.18531, 0.27242", \
            "-0.17339, -0.14392, -0.081173, 0.0066077" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.064174, 0.10707, 0.22492, 0.40467", \
            "0.070013, 0.11253, 0.22843, 0.40673", \
            "0.12534, 0.16433, 0.27094, 0.4418" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.17101, 0.19762, 0.25534, 0.33191", \
            "0.23118, 0.25746, 0.31482, 0.39123", \
            "0.86014, 0.89131, 0.95553, 1.0354" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.082355, 0.1143, 0.19632, 0.32342", \
            "0.082847, 0.11499, 0.19688, 0.3238", \
            "0.14067, 0.17348, 0.25021, 0.36522" \
          );
        }
      }
      internal_power () {
        related_pin : "n";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.32252, 0.32435, 0.32879, 0.33413", \
            "0.3518, 0.34835, 0.34749, 0.35125", \
            "0.823, 0.80163, 0.7758, 0.75912" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.49629, 0.48673, 0.47915, 0.47742", \
            "0.50769, 0.49699, 0.48794, 0.48577", \
            "0.96801, 0.94261, 0.91036, 0.89084" \
          );
        }
      }
    }
  }
  cell (bp_pad_out_standard) {
    area : 14400;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 2.3811;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 2.2907;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 2.3811;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 1.1175;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 1.1846;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.013473;
      rise_capacitance : 0.013471;
      fall_capacitance : 0.013473;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0099829;
      rise_capacitance : 0.0099829;
      fall_capacitance : 0.0098553;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.28959;
      rise_capacitance : 0.28954;
      fall_capacitance : 0.28959;
      function : "c2p";
      three_state : "!c2p_en";
      max_capacitance : 60;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.7355, 2.3411, 2.7502, 2.9535", \
            "1.7696, 2.3752, 2.7843, 2.9876", \
            "1.8279, 2.4335, 2.8426, 3.047" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.088701, 1.3025, 2.1556, 2.5799", \
            "0.088701, 1.3025, 2.1556, 2.5799", \
            "0.088738, 1.3028, 2.1556, 2.5823" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.2873, 2.0535, 2.5631, 2.8177", \
            "1.3414, 2.1077, 2.6173, 2.8721", \
            "1.5168, 2.2831, 2.7926, 3.0475" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.09603, 1.4855, 2.4598, 2.9518", \
            "0.095981, 1.4862, 2.4599, 2.9492", \
            "0.095737, 1.4865, 2.4634, 2.9497" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vddio;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "20.999, 21.776, 21.96, 21.974", \
            "20.999, 21.776, 21.96, 21.974", \
            "21.019, 21.78, 21.978, 22.021" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "15.407, 18.322, 18.501, 18.548", \
            "15.403, 18.319, 18.498, 18.545", \
            "15.402, 18.319, 18.499, 18.545" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13448, 0.13448, 0.13448, 0.13448", \
            "0.13545, 0.13546, 0.13546, 0.13546", \
            "0.18634, 0.18634, 0.18634, 0.18634" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.14959, 0.1496, 0.14956, 0.14939", \
            "0.15146, 0.15147, 0.15146, 0.15146", \
            "0.20266, 0.20265, 0.20272, 0.20266" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.1695, 1.773, 2.182, 2.3856", \
            "1.2127, 1.8163, 2.2247, 2.4297", \
            "1.3459, 1.9495, 2.3578, 2.5619" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.092132, 1.302, 2.153, 2.5786", \
            "0.092162, 1.3023, 2.155, 2.5793", \
            "0.092163, 1.3025, 2.155, 2.5802" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.71921, 1.4767, 1.9856, 2.2404", \
            "0.762, 1.5195, 2.0284, 2.2832", \
            "0.89642, 1.6539, 2.1628, 2.4175" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.10358, 1.4865, 2.4628, 2.9528", \
            "0.10358, 1.4865, 2.4628, 2.9527", \
            "0.10358, 1.4859, 2.4609, 2.9485" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vddio;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "25.095, 25.842, 26.176, 26.234", \
            "25.095, 25.82, 26.137, 26.198", \
            "25.097, 25.849, 26.14, 26.222" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "12.896, 12.825, 12.822, 12.821", \
            "12.896, 12.825, 12.822, 12.821", \
            "12.898, 12.826, 12.823, 12.822" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vdd;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13472, 0.13472, 0.13472, 0.13473", \
            "0.13434, 0.13438, 0.1344, 0.13443", \
            "0.16575, 0.16577, 0.1658, 0.16581" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13853, 0.13857, 0.13846, 0.13847", \
            "0.1383, 0.13831, 0.13833, 0.13832", \
            "0.16975, 0.16974, 0.16974, 0.16975" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.1786, 1.1779, 1.1779, 1.1779", \
            "1.2374, 1.2368, 1.2368, 1.2369", \
            "1.4359, 1.4352, 1.4352, 1.4352" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13531, 0.13418, 0.13414, 0.13414", \
            "0.13528, 0.13418, 0.13414, 0.13414", \
            "0.13528, 0.13418, 0.13415, 0.13414" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.83685, 0.83611, 0.83593, 0.83589", \
            "0.89567, 0.89493, 0.89474, 0.89469", \
            "1.0937, 1.093, 1.0928, 1.0928" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.19578, 0.19438, 0.19415, 0.19408", \
            "0.1958, 0.19438, 0.19415, 0.19408", \
            "0.19579, 0.19438, 0.19415, 0.19408" \
          );
        }
      }
    }
  }
}
