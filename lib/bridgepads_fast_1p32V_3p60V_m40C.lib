/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap bp_pad_out_standard */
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
    area : 674.67;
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
    cell_leakage_power : 0.10405;
    leakage_power () {
      when : "!a & !rst";
      value : 0.10301;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.10405;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.043874;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.04486;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.030274;
      rise_capacitance : 0.030261;
      fall_capacitance : 0.030274;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.01292;
      rise_capacitance : 0.012917;
      fall_capacitance : 0.01292;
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
            "0.13573, 0.16389, 0.22526, 0.3141", \
            "0.2229, 0.25071, 0.31143, 0.39985", \
            "1.0275, 1.0655, 1.1327, 1.2156" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.066927, 0.10659, 0.21805, 0.39253", \
            "0.066091, 0.10584, 0.21773, 0.39199", \
            "0.13468, 0.17381, 0.27092, 0.42526" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.43067, 0.46477, 0.53245, 0.61584", \
            "0.48094, 0.51493, 0.58252, 0.66581", \
            "0.74513, 0.77917, 0.84688, 0.93026" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.094311, 0.13175, 0.21624, 0.33965", \
            "0.094317, 0.13179, 0.2163, 0.3397", \
            "0.094944, 0.13268, 0.21725, 0.34069" \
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
            "0.42965, 0.42424, 0.42096, 0.42116", \
            "0.43394, 0.42843, 0.42424, 0.42382", \
            "0.73452, 0.71714, 0.69484, 0.67906" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.42424, 0.41248, 0.4007, 0.3947", \
            "0.40853, 0.39666, 0.38469, 0.37844", \
            "0.43428, 0.42225, 0.40991, 0.4034" \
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
            "-0.00061453, -0.00061428, -0.00061414, -0.00061403", \
            "-0.00065598, -0.00065519, -0.00065504, -0.0006562", \
            "0.013784, 0.013789, 0.01379, 0.01379" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.026604, 0.026603, 0.026601, 0.0266", \
            "0.027081, 0.027081, 0.027077, 0.027076", \
            "0.042978, 0.042978, 0.042976, 0.042973" \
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
            "0.28571, 0.31482, 0.37627, 0.4645", \
            "0.33653, 0.36518, 0.42618, 0.51421", \
            "0.82219, 0.8516, 0.91269, 1.0002" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.073969, 0.11339, 0.22203, 0.39469", \
            "0.072069, 0.11146, 0.22027, 0.39338", \
            "0.077916, 0.1172, 0.22457, 0.3961" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.42528, 0.45951, 0.52728, 0.61069", \
            "0.46108, 0.49534, 0.5631, 0.64653", \
            "0.50301, 0.53732, 0.60509, 0.68853" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.097074, 0.13476, 0.21908, 0.34214", \
            "0.097057, 0.13477, 0.21927, 0.34198", \
            "0.097968, 0.13574, 0.22011, 0.34258" \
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
            "0.56672, 0.55956, 0.55439, 0.55326", \
            "0.54708, 0.54042, 0.5356, 0.53464", \
            "0.66177, 0.65309, 0.6454, 0.64243" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.236, 1.2237, 1.2107, 1.2036", \
            "1.2693, 1.257, 1.2441, 1.2371", \
            "1.7605, 1.748, 1.7346, 1.7274" \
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
            "3.8281e-08, 3.254e-08, 3.6281e-08, 3.837e-08", \
            "-2.6018e-08, -3.5075e-08, -3.2806e-08, -3.3051e-08", \
            "-6.4276e-09, -1.1183e-08, -1.0184e-08, -3.2988e-10" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-9.2917e-09, -1.1125e-08, -1.0974e-08, -9.8844e-09", \
            "-4.3967e-09, -4.5439e-09, -5.0712e-09, -4.3188e-09", \
            "-4.1766e-10, -2.0683e-09, -1.4486e-09, -2.1581e-09" \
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
            "0.18625, 0.21452, 0.27539, 0.36359", \
            "0.24918, 0.27714, 0.33762, 0.42565", \
            "0.52627, 0.55604, 0.61659, 0.70322" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.062869, 0.1029, 0.21392, 0.38914", \
            "0.062065, 0.1019, 0.21301, 0.38838", \
            "0.073006, 0.11268, 0.21983, 0.39142" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.38788, 0.42408, 0.49448, 0.58018", \
            "0.46649, 0.50257, 0.57287, 0.65851", \
            "1.2542, 1.2901, 1.3601, 1.4454" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.098253, 0.13753, 0.22324, 0.34667", \
            "0.098222, 0.13748, 0.22319, 0.34662", \
            "0.098985, 0.13852, 0.22442, 0.34728" \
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
            "0.38472, 0.37891, 0.37552, 0.37482", \
            "0.36859, 0.36306, 0.35984, 0.35911", \
            "0.39267, 0.38465, 0.37735, 0.37355" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.1935, 1.181, 1.1678, 1.1609", \
            "1.1961, 1.1834, 1.1702, 1.1633", \
            "1.4513, 1.4383, 1.4241, 1.4163" \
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
            "0.0266, 0.026606, 0.026603, 0.026602", \
            "0.027075, 0.027081, 0.027076, 0.027075", \
            "0.042973, 0.042977, 0.04297, 0.042971" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00061397, -0.00061382, -0.00061368, -0.00061362", \
            "-0.00065619, -0.00065619, -0.00065622, -0.00065623", \
            "0.01379, 0.01379, 0.01379, 0.01379" \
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
            "0.076592, 0.10229, 0.16515, 0.25768", \
            "0.10419, 0.13014, 0.19179, 0.28352", \
            "-0.10008, -0.059578, 0.013959, 0.10658" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.045001, 0.088711, 0.21128, 0.39497", \
            "0.054065, 0.095865, 0.21454, 0.39649", \
            "0.13171, 0.17524, 0.28296, 0.45343" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.53386, 0.56999, 0.64039, 0.72608", \
            "0.57018, 0.60622, 0.67641, 0.76195", \
            "1.0587, 1.0948, 1.1651, 1.2507" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.098308, 0.13759, 0.22324, 0.34658", \
            "0.098222, 0.13751, 0.22323, 0.34658", \
            "0.10069, 0.14011, 0.22553, 0.34851" \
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
            "0.42025, 0.4214, 0.42405, 0.42603", \
            "0.46305, 0.46064, 0.45917, 0.45945", \
            "0.99518, 0.98016, 0.96269, 0.94983" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.3635, 1.351, 1.3378, 1.3309", \
            "1.3454, 1.3327, 1.3194, 1.3122", \
            "1.4551, 1.442, 1.4279, 1.42" \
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
            "-5.1476e-08, -3.2921e-08, -2.9618e-08, -9.8844e-09", \
            "-6.7008e-09, -1.2939e-08, -8.8636e-09, -4.3188e-09", \
            "-2.5118e-09, 1.86e-09, -3.515e-09, -2.1581e-09" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "4.2736e-08, 3.7793e-08, 4.1418e-08, 3.837e-08", \
            "-3.088e-08, -3.2138e-08, -3.3866e-08, -3.3051e-08", \
            "-5.2997e-09, -9.7105e-09, -2.4804e-10, -3.2988e-10" \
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
    cell_leakage_power : 4471.2;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 4471.1;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 4471.2;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 4470.2;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 4470.3;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.013473;
      rise_capacitance : 0.013473;
      fall_capacitance : 0.013458;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0099838;
      rise_capacitance : 0.0099838;
      fall_capacitance : 0.0097567;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.26243;
      rise_capacitance : 0.26235;
      fall_capacitance : 0.26243;
      function : "c2p";
      three_state : "!c2p_en";
      max_capacitance : 60;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.6443, 2.2503, 2.6595, 2.864", \
            "1.6783, 2.2844, 2.6932, 2.8975", \
            "1.7359, 2.342, 2.7512, 2.9551" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.087174, 1.3019, 2.1509, 2.5785", \
            "0.087267, 1.3005, 2.1544, 2.5792", \
            "0.087174, 1.3006, 2.1508, 2.5794" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.2767, 2.0438, 2.5534, 2.8082", \
            "1.3309, 2.098, 2.6077, 2.8622", \
            "1.5056, 2.2727, 2.7823, 3.0373" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.094671, 1.4844, 2.4621, 2.9492", \
            "0.09467, 1.4842, 2.4604, 2.9498", \
            "0.094746, 1.4842, 2.4621, 2.952" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vddio;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "20.85, 21.628, 21.774, 21.867", \
            "20.85, 21.608, 21.898, 21.901", \
            "20.876, 21.647, 21.8, 21.922" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "14.874, 17.814, 17.993, 18.04", \
            "14.868, 17.808, 17.988, 18.034", \
            "14.857, 17.797, 17.976, 18.023" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13615, 0.13616, 0.13616, 0.13616", \
            "0.13713, 0.13713, 0.13713, 0.13713", \
            "0.18804, 0.18804, 0.18804, 0.18804" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.14976, 0.14974, 0.14986, 0.15001", \
            "0.15176, 0.15177, 0.15175, 0.15176", \
            "0.20298, 0.20306, 0.20299, 0.20298" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.0828, 1.6868, 2.0956, 2.3009", \
            "1.126, 1.73, 2.1384, 2.3441", \
            "1.2593, 1.8634, 2.272, 2.477" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.090791, 1.3008, 2.152, 2.58", \
            "0.090797, 1.3012, 2.1541, 2.5802", \
            "0.090875, 1.3008, 2.1524, 2.578" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.71598, 1.4742, 1.983, 2.238", \
            "0.75877, 1.517, 2.0259, 2.2808", \
            "0.89369, 1.6519, 2.1608, 2.4155" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.10185, 1.486, 2.4634, 2.953", \
            "0.10191, 1.486, 2.4621, 2.9522", \
            "0.10171, 1.4846, 2.462, 2.9515" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vddio;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "24.95, 25.677, 25.873, 26.21", \
            "24.948, 25.709, 26.045, 26.213", \
            "24.937, 25.672, 25.925, 26.154" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "12.373, 12.315, 12.313, 12.312", \
            "12.37, 12.312, 12.31, 12.309", \
            "12.361, 12.303, 12.301, 12.3" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vdd;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13646, 0.13645, 0.13669, 0.13646", \
            "0.13623, 0.1363, 0.13633, 0.13633", \
            "0.1677, 0.16772, 0.16775, 0.16776" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13833, 0.13823, 0.13838, 0.13804", \
            "0.13811, 0.13814, 0.13816, 0.13816", \
            "0.1696, 0.16962, 0.16962, 0.16963" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.092, 1.0913, 1.0913, 1.0913", \
            "1.15, 1.1494, 1.1494, 1.1494", \
            "1.3438, 1.3431, 1.3431, 1.3431" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13501, 0.13387, 0.13383, 0.13383", \
            "0.135, 0.13386, 0.13384, 0.13383", \
            "0.135, 0.13386, 0.13383, 0.13382" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.83485, 0.8341, 0.8339, 0.83387", \
            "0.89356, 0.89282, 0.89261, 0.89257", \
            "1.0909, 1.0902, 1.09, 1.0899" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.19514, 0.19371, 0.19347, 0.19341", \
            "0.19514, 0.19372, 0.19347, 0.1934", \
            "0.19515, 0.19372, 0.19347, 0.1934" \
          );
        }
      }
    }
  }
}
