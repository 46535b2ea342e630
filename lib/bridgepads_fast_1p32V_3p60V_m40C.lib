/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap */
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
    cell_leakage_power : 0.018149;
    leakage_power () {
      when : "!p & !n";
      value : 0.018149;
    }
    leakage_power () {
      when : "p & !n";
      value : 0.010699;
    }
    leakage_power () {
      when : "p & n";
      value : 0.011059;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0079701;
      rise_capacitance : 0.0079701;
      fall_capacitance : 0.0079701;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0097434;
      rise_capacitance : 0.0097414;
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
            "0.11319, 0.13694, 0.19617, 0.28343", \
            "0.14905, 0.17244, 0.23061, 0.31732", \
            "0.15646, 0.18666, 0.25028, 0.33761" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.069379, 0.11089, 0.22745, 0.40671", \
            "0.073413, 0.11394, 0.22884, 0.40716", \
            "0.13371, 0.17273, 0.27865, 0.44689" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.17404, 0.20107, 0.26025, 0.33846", \
            "0.20683, 0.23354, 0.29231, 0.37032", \
            "0.56128, 0.59469, 0.66409, 0.75113" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.084542, 0.11742, 0.20116, 0.32907", \
            "0.086089, 0.11861, 0.20193, 0.3295", \
            "0.15583, 0.19178, 0.27496, 0.39578" \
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
            "0.35139, 0.3494, 0.35058, 0.35447", \
            "0.38237, 0.37695, 0.37317, 0.37467", \
            "0.95339, 0.92971, 0.90013, 0.87878" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.447, 0.43654, 0.4276, 0.42461", \
            "0.46422, 0.45259, 0.442, 0.43829", \
            "1.0305, 1.0037, 0.96589, 0.941" \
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
            "0.087851, 0.11213, 0.17195, 0.25935", \
            "0.10127, 0.12535, 0.18531, 0.27247", \
            "-0.17349, -0.14396, -0.081134, 0.0067024" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.064587, 0.10762, 0.22596, 0.40599", \
            "0.070446, 0.11306, 0.22946, 0.4081", \
            "0.12587, 0.16492, 0.27202, 0.44308" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.17096, 0.1976, 0.25534, 0.33193", \
            "0.23113, 0.25746, 0.31481, 0.39124", \
            "0.8601, 0.89132, 0.95553, 1.0354" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.08238, 0.11436, 0.19645, 0.32374", \
            "0.082883, 0.11507, 0.19702, 0.32418", \
            "0.14079, 0.17349, 0.25031, 0.36575" \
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
            "0.30619, 0.30777, 0.31202, 0.31675", \
            "0.33531, 0.33172, 0.33071, 0.33389", \
            "0.80653, 0.78495, 0.75898, 0.74169" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.43002, 0.42046, 0.41284, 0.41064", \
            "0.4414, 0.43071, 0.42164, 0.41898", \
            "0.90172, 0.87641, 0.84411, 0.82404" \
          );
        }
      }
    }
  }
}
